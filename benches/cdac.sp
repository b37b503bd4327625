cdac and cdac_driver bench: park bump, top switch settling, MSB trials
.option num_threads=1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 10
vcm_source vcm_ideal 0 {vcm}
rcm vcm_ideal vcm 1k

* VCM DECOUPLING
xcvcm1 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm2 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm3 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm4 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm5 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm6 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm7 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm8 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm9 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm10 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* SEQUENCE
* 20 ns park with code 0 and the top switch closed, 150 ns open (bottoms at vref as after
* tracking 1.5 V), 160 ns MSB trial down, 300 ns close, 400 ns code 0, 500 ns open,
* 510 ns MSB trial up
vtrk trk_src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 300n 0 300.1n {vdd} 500n {vdd} 500.1n 0)
vpark park_src 0 pwl(0 0 20n 0 20.1n {vdd} 160n {vdd} 160.1n 0)
ven en_src 0 {vdd}
vin9 in9_src 0 pwl(0 0 160n 0 160.1n {vdd} 400n {vdd} 400.1n 0 510n 0 510.1n {vdd})
vinlow inlow_src 0 0
vhalf half 0 {vdd/2}

* LOGIC BUFFERS
xbtrk trk_src vssa vssa vdda vdda trk_e sky130_fd_sc_hd__buf_4
xbpark park_src vssa vssa vdda vdda park_d sky130_fd_sc_hd__buf_4
xben en_src vssa vssa vdda vdda drv_en sky130_fd_sc_hd__buf_4
xbclk inlow_src vssa vssa vdda vdda cmp_clk sky130_fd_sc_hd__buf_4
xbin9 in9_src vssa vssa vdda vdda in9 sky130_fd_sc_hd__buf_4
xbin8 inlow_src vssa vssa vdda vdda in8 sky130_fd_sc_hd__buf_4
xbin7 inlow_src vssa vssa vdda vdda in7 sky130_fd_sc_hd__buf_4
xbin6 inlow_src vssa vssa vdda vdda in6 sky130_fd_sc_hd__buf_4
xbin5 inlow_src vssa vssa vdda vdda in5 sky130_fd_sc_hd__buf_4
xbin4 inlow_src vssa vssa vdda vdda in4 sky130_fd_sc_hd__buf_4
xbin3 inlow_src vssa vssa vdda vdda in3 sky130_fd_sc_hd__buf_4
xbin2 inlow_src vssa vssa vdda vdda in2 sky130_fd_sc_hd__buf_4
xbin1 inlow_src vssa vssa vdda vdda in1 sky130_fd_sc_hd__buf_4
xbin0 inlow_src vssa vssa vdda vdda in0 sky130_fd_sc_hd__buf_4

* DRIVERS
xdrv9 in9 drv_en park_d b9 vref vdda vssa cdac_driver units=512
xdrv8 in8 drv_en park_d b8 vref vdda vssa cdac_driver units=256
xdrv7 in7 drv_en park_d b7 vref vdda vssa cdac_driver units=128
xdrv6 in6 drv_en park_d b6 vref vdda vssa cdac_driver units=64
xdrv5 in5 drv_en park_d b5 vref vdda vssa cdac_driver units=32
xdrv4 in4 drv_en park_d b4 vref vdda vssa cdac_driver units=16
xdrv3 in3 drv_en park_d b3 vref vdda vssa cdac_driver units=8
xdrv2 in2 drv_en park_d b2 vref vdda vssa cdac_driver units=4
xdrv1 in1 drv_en park_d b1 vref vdda vssa cdac_driver units=2
xdrv0 in0 drv_en park_d b0 vref vdda vssa cdac_driver units=1
xdrvd vssa drv_en park_d bd vref vdda vssa cdac_driver units=1

* ARRAYS
xdac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd top vcm trk_e vdda vssa cdac
xreplica ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom
+ ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom cmp_ref vcm trk_e vdda vssa cdac
xrref ref_bottom vssa sky130_fd_pr__res_generic_po w=2 l=1.6

* COMPARATOR
* Held idle with its clock low, and its output loaded by the logic's input buffer.
xcmp top cmp_ref cmp_clk cmp_out vdda vssa comparator
xload cmp_out vssa vssa vdda vdda cmp_load sky130_fd_sc_hd__buf_2

.save v(half) v(top) v(vcm) v(vref) v(park_d) v(in9) v(trk_e) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bd)

.control
set num_threads=1
tran 0.02n 600n

* A failed measure leaves its sentinel, and then no figure is printed
set measures = ( park_edge park_top_max park_top_vcm_max top_min vcm_max vcm_min done_b9 done_b8 done_b7 done_b6 done_b5 done_b4 done_b3 done_b2 done_b1 done_b0 done_bd open_step trial_edge_down top_final_down settled_down tau_start tau_end trial_edge_up top_final_up settled_up )
foreach name $measures
  let $name = -1e30
end

* PARK BUMP
meas tran park_edge when v(park_d)=v(half) rise=1
meas tran park_top_max max v(top) from=20n to=150n
let top_over_vcm = v(top) - v(vcm)
meas tran park_top_vcm_max max top_over_vcm from=20n to=150n
meas tran top_min min v(top) from=0 to=600n
meas tran vcm_max max v(vcm) from=0 to=600n
meas tran vcm_min min v(vcm) from=0 to=600n
let park_done = 0
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
  let gap = v(vref) - v($plate)
  meas tran done_$plate when gap=0.01 fall=last from=20n to=150n
  if done_$plate > park_done
    let park_done = done_$plate
  end
end

* OPENING STEP
meas tran open_step find top_over_vcm at=159n

* MSB TRIAL DOWN
meas tran trial_edge_down when v(in9)=v(half) rise=1 from=155n
meas tran top_final_down find v(top) at=220n
let error_down = abs(v(top) - top_final_down)
meas tran settled_down when error_down=0.37m cross=last from=160n to=220n

* TOP SWITCH SETTLING
let vcm_over_top = v(vcm) - v(top)
meas tran tau_start when vcm_over_top=20m fall=1 from=300n to=400n
meas tran tau_end when vcm_over_top=7.358m fall=1 from=300n to=400n

* MSB TRIAL UP
meas tran trial_edge_up when v(in9)=v(half) rise=1 from=505n
meas tran top_final_up find v(top) at=590n
let error_up = abs(v(top) - top_final_up)
meas tran settled_up when error_up=0.37m cross=last from=510n to=590n

* CHECK
let failed = 0
foreach name $measures
  if $name = -1e30
    echo measure failed: $name
    let failed = 1
  end
end

* RESULTS
let top_tau_ns = (tau_end - tau_start) * 1e9
let msb_down_ns = (settled_down - trial_edge_down) * 1e9
let msb_up_ns = (settled_up - trial_edge_up) * 1e9
let msb_settle_ns = msb_down_ns
if msb_up_ns > msb_down_ns
  let msb_settle_ns = msb_up_ns
end
let park_done_ns = (park_done - park_edge) * 1e9
let top_open_step_mv = open_step * 1e3
if failed = 0
  echo top_tau_ns = $&top_tau_ns
  echo msb_settle_ns = $&msb_settle_ns
  echo msb_down_settle_ns = $&msb_down_ns
  echo msb_up_settle_ns = $&msb_up_ns
  echo park_top_max_v = $&park_top_max
  echo park_top_vcm_max_v = $&park_top_vcm_max
  echo park_done_ns = $&park_done_ns
  echo top_open_step_mv = $&top_open_step_mv
  echo top_min_v = $&top_min
  echo vcm_max_v = $&vcm_max
  echo vcm_min_v = $&vcm_min
end
.endc
.end

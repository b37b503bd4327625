top plate leakage with the top switch open, top near 0.1 V and near 1.5 V
.option num_threads=1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 10
vcm_source vcm_ideal 0 {vcm}
rcm_low vcm_ideal vcm_low 1k
rcm_high vcm_ideal vcm_high 1k

* SEQUENCE
* Both arrays open at 50 ns and take the MSB trial at 60 ns. The low one starts parked
* (bottoms at vref, as after tracking 1.5 V), so top falls to about 0.085 V; the high one
* starts at code 0 (as after tracking 0 V), so top rises to about 1.52 V.
vtrk trk_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vpark park_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
vin9 in9_src 0 pwl(0 0 60n 0 60.1n {vdd})
ven en_src 0 {vdd}
vlow low_src 0 0

* LOGIC BUFFERS
xbtrk trk_src vssa vssa vdda vdda trk_e sky130_fd_sc_hd__buf_4
xbpark park_src vssa vssa vdda vdda park_low sky130_fd_sc_hd__buf_4
xbin9 in9_src vssa vssa vdda vdda in9 sky130_fd_sc_hd__buf_4
xben en_src vssa vssa vdda vdda drv_en sky130_fd_sc_hd__buf_4
xblow low_src vssa vssa vdda vdda in_low sky130_fd_sc_hd__buf_4

* TOP NEAR 0.1 V
xdrv9_l in9 drv_en park_low b9_l vref vdda vssa cdac_driver units=512
xdrv8_l in_low drv_en park_low b8_l vref vdda vssa cdac_driver units=256
xdrv7_l in_low drv_en park_low b7_l vref vdda vssa cdac_driver units=128
xdrv6_l in_low drv_en park_low b6_l vref vdda vssa cdac_driver units=64
xdrv5_l in_low drv_en park_low b5_l vref vdda vssa cdac_driver units=32
xdrv4_l in_low drv_en park_low b4_l vref vdda vssa cdac_driver units=16
xdrv3_l in_low drv_en park_low b3_l vref vdda vssa cdac_driver units=8
xdrv2_l in_low drv_en park_low b2_l vref vdda vssa cdac_driver units=4
xdrv1_l in_low drv_en park_low b1_l vref vdda vssa cdac_driver units=2
xdrv0_l in_low drv_en park_low b0_l vref vdda vssa cdac_driver units=1
xdrvd_l vssa drv_en park_low bd_l vref vdda vssa cdac_driver units=1
xdac_l b9_l b8_l b7_l b6_l b5_l b4_l b3_l b2_l b1_l b0_l bd_l top_low vcm_low trk_e vdda vssa cdac
xreplica_l ref_bottom_l ref_bottom_l ref_bottom_l ref_bottom_l ref_bottom_l ref_bottom_l
+ ref_bottom_l ref_bottom_l ref_bottom_l ref_bottom_l ref_bottom_l ref_low vcm_low trk_e vdda vssa cdac
xrref_l ref_bottom_l vssa sky130_fd_pr__res_generic_po w=2 l=1.6
xcvcm1_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm2_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm3_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm4_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm5_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm6_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm7_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm8_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm9_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm10_l vcm_low vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* TOP NEAR 1.5 V
xdrv9_h in9 drv_en vssa b9_h vref vdda vssa cdac_driver units=512
xdrv8_h in_low drv_en vssa b8_h vref vdda vssa cdac_driver units=256
xdrv7_h in_low drv_en vssa b7_h vref vdda vssa cdac_driver units=128
xdrv6_h in_low drv_en vssa b6_h vref vdda vssa cdac_driver units=64
xdrv5_h in_low drv_en vssa b5_h vref vdda vssa cdac_driver units=32
xdrv4_h in_low drv_en vssa b4_h vref vdda vssa cdac_driver units=16
xdrv3_h in_low drv_en vssa b3_h vref vdda vssa cdac_driver units=8
xdrv2_h in_low drv_en vssa b2_h vref vdda vssa cdac_driver units=4
xdrv1_h in_low drv_en vssa b1_h vref vdda vssa cdac_driver units=2
xdrv0_h in_low drv_en vssa b0_h vref vdda vssa cdac_driver units=1
xdrvd_h vssa drv_en vssa bd_h vref vdda vssa cdac_driver units=1
xdac_h b9_h b8_h b7_h b6_h b5_h b4_h b3_h b2_h b1_h b0_h bd_h top_high vcm_high trk_e vdda vssa cdac
xreplica_h ref_bottom_h ref_bottom_h ref_bottom_h ref_bottom_h ref_bottom_h ref_bottom_h
+ ref_bottom_h ref_bottom_h ref_bottom_h ref_bottom_h ref_bottom_h ref_high vcm_high trk_e vdda vssa cdac
xrref_h ref_bottom_h vssa sky130_fd_pr__res_generic_po w=2 l=1.6
xcvcm1_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm2_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm3_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm4_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm5_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm6_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm7_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm8_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm9_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcvcm10_h vcm_high vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

.save v(top_low) v(top_high)

.control
set num_threads=1
tran 0.05n 900n 0 2n

* A failed measure leaves its sentinel, and then no figure is printed
set measures = ( low_start low_end high_start high_end )
foreach name $measures
  let $name = -1e30
end

* DRIFT OVER A CONVERSION
* 750 ns from 50 ns after the trial, when the plates and the switch's well have settled.
* Each top is read against a constant near its level, because a measure keeps only
* seven digits, which would leave 1 uV steps at 1.5 V.
let low_rel = v(top_low) - 0.1
let high_rel = v(top_high) - 1.5
meas tran low_start find low_rel at=110n
meas tran low_end find low_rel at=860n
meas tran high_start find high_rel at=110n
meas tran high_end find high_rel at=860n

* CHECK
let failed = 0
foreach name $measures
  if $name = -1e30
    echo measure failed: $name
    let failed = 1
  end
end

* RESULTS
let top_leak_low_mv = abs(low_end - low_start) * 1e3
let top_leak_high_mv = abs(high_end - high_start) * 1e3
let top_leak_mv = top_leak_low_mv
if top_leak_high_mv > top_leak_low_mv
  let top_leak_mv = top_leak_high_mv
end
if failed = 0
  let top_low_v = low_start + 0.1
  let top_high_v = high_start + 1.5
  echo top_low_v = $&top_low_v
  echo top_high_v = $&top_high_v
  echo top_leak_low_mv = $&top_leak_low_mv
  echo top_leak_high_mv = $&top_leak_high_mv
  echo top_leak_mv = $&top_leak_mv
end
.endc
.end

Sampler block check: boost, finger time constant, turn-on slew, discharge before hold

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vrefp 10
vcm vcms 0 {vcm}
rcm vcms top 1k
* vcm decoupling as in coiboot_analog, 10 x 30 x 30 um MIM
xccm0 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm1 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm2 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm3 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm4 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm5 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm6 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm7 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm8 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm9 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* INPUT
* Levels change in the middle of a conversion, while the fingers are off.
vin vins 0 pwl(0 0 1300n 0 1305n 0.05 2300n 0.05 2305n 1.45 3300n 1.45 3305n 1.5)
rin vins vin 50

* CLOCK AND LOGIC REQUESTS
* 16 MHz through a kit buffer, rising edges at 57.5 ns + k 62.5 ns. The logic's
* outputs move 0.5 ns after a rising edge: sample in s = 0 to 3 (tracks start at
* 745.5 ns + k 1 us), the MSB trial from s = 4, cmp_en in s = 5 to 14, park in
* s = 15. Before the first track the converter sits in the reset state (parked).
vclk clks 0 pulse(0 {vdd} 57.25n 0.5n 0.5n 30.75n 62.5n)
xbclk clks 0 0 vdda vdda clk_pin sky130_fd_sc_hd__buf_4
xbclk_in clk_pin 0 0 vdda vdda clk sky130_fd_sc_hd__buf_1
vsample samples 0 pulse(0 {vdd} 745.5n 0.1n 0.1n 249.9n 1u)
vpark parks 0 pulse({vdd} 0 745.5n 0.1n 0.1n 937.4n 1u)
vcmpen cmpens 0 pulse(0 {vdd} 1058n 0.1n 0.1n 624.9n 1u)
vdac9 dac9s 0 pulse(0 {vdd} 995.5n 0.1n 0.1n 687.4n 1u)
xbsample samples 0 0 vdda vdda sample sky130_fd_sc_hd__buf_1
xbpark parks 0 0 vdda vdda park sky130_fd_sc_hd__buf_1
xbcmpen cmpens 0 0 vdda vdda cmp_en sky130_fd_sc_hd__buf_1
xbdac9 dac9s 0 0 vdda vdda dac9 sky130_fd_sc_hd__buf_2
* routes from the logic's cells, as in coiboot_analog
cwclk clk 0 10f
cwsample sample 0 10f
cwpark park 0 10f
cwcmpen cmp_en 0 10f

* PHASES
xphase clk sample park cmp_en trk_e trk hold drv_en park_d cmp_clk vdda 0 phase_gen
* top switches (converter and reference array) and comparator clock
xltrke trk_e 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xlcmp cmp_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
* wiring to the drivers, about 30 fF each
xldrv drv_en 0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xlpark park_d 0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1

* 100 uA step into b9 late in the 0.05 V track, for the finger time constant
itau 0 b9 pwl(0 0 1900n 0 1900.01n 100u 1992n 100u 1992.01n 0)

* SAMPLER
xs vin b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd trk hold pwell vdda 0 sampler
* p-well load as in coiboot_analog. The kit diode_pw2dn stalls the time step, so a MIM of its
* zero-bias capacitance less the extracted well overlap stands in.
xdwell pwell vdda sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15

* ARRAY LOAD
* Each plate carries MIM of its own weight to top; b9 to b7 are split into 128-unit squares.
xcb9_0 top b9 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb9_1 top b9 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb9_2 top b9 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb9_3 top b9 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb8_0 top b8 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb8_1 top b8 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb7_0 top b7 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb6_0 top b6 sky130_fd_pr__cap_mim_m3_1 w=13.246 l=13.246
xcb5_0 top b5 sky130_fd_pr__cap_mim_m3_1 w=9.311 l=9.311
xcb4_0 top b4 sky130_fd_pr__cap_mim_m3_1 w=6.530 l=6.530
xcb3_0 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.564 l=4.564
xcb2_0 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.174 l=3.174
xcb1_0 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.192 l=2.192
xcb0_0 top b0 sky130_fd_pr__cap_mim_m3_1 w=1.500 l=1.500
xcbd_0 top bd sky130_fd_pr__cap_mim_m3_1 w=1.500 l=1.500

* DRIVERS
* The converter's own drivers: code 1000000000 from the MSB trial on, every plate parked in s = 15.
xdrv9 dac9 drv_en park_d b9 vrefp vdda 0 cdac_driver units=512
xdrv8 0 drv_en park_d b8 vrefp vdda 0 cdac_driver units=256
xdrv7 0 drv_en park_d b7 vrefp vdda 0 cdac_driver units=128
xdrv6 0 drv_en park_d b6 vrefp vdda 0 cdac_driver units=64
xdrv5 0 drv_en park_d b5 vrefp vdda 0 cdac_driver units=32
xdrv4 0 drv_en park_d b4 vrefp vdda 0 cdac_driver units=16
xdrv3 0 drv_en park_d b3 vrefp vdda 0 cdac_driver units=8
xdrv2 0 drv_en park_d b2 vrefp vdda 0 cdac_driver units=4
xdrv1 0 drv_en park_d b1 vrefp vdda 0 cdac_driver units=2
xdrv0 0 drv_en park_d b0 vrefp vdda 0 cdac_driver units=1
xdrvd 0 drv_en park_d bd vrefp vdda 0 cdac_driver units=1

.save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(bd) v(hold) v(vdda) v(vin) v(xs.gate) v(drv_en)

.control
set num_threads=1
tran 0.1n 4300n 0 0.5n

* A failed measure leaves its sentinel, and then no figure is printed
set measures = ( vgs_lo vgs_hi drop_before drop_after t63 t_hold_lo t_hold_hi gate_hold_lo gate_hold_hi t_off_lo t_off_hi t_drv_lo t_drv_hi )
foreach name $measures
  let $name = -1e30
end
let half = v(vdda)[0] / 2

* BOOST
let vgs = v(xs.gate) - v(vin)
meas tran vgs_lo find vgs at=1890n
meas tran vgs_hi find vgs at=2990n

* FINGER 9 TIME CONSTANT
let drop = v(b9) - v(vin)
meas tran drop_before find drop at=1899n
meas tran drop_after find drop at=1990n
let drop_63 = drop_before + 0.632 * (drop_after - drop_before)
meas tran t63 when drop=drop_63 cross=1 from=1900n

* DISCHARGE BEFORE HOLD
* Tracks end at about 2 us (vin 0.05 V) and 3 us (vin 1.45 V). The fingers count as
* off once the gate is below 0.1 V, where no plate the drivers can set turns one on.
meas tran t_hold_lo when v(hold)=half rise=1 from=1990n
meas tran t_hold_hi when v(hold)=half rise=1 from=2990n
meas tran gate_hold_lo find vgs at=t_hold_lo
meas tran gate_hold_hi find vgs at=t_hold_hi
meas tran t_off_lo when v(xs.gate)=0.1 fall=1 from=1995n
meas tran t_off_hi when v(xs.gate)=0.1 fall=1 from=2995n
meas tran t_drv_lo when v(drv_en)=half rise=1 from=1990n
meas tran t_drv_hi when v(drv_en)=half rise=1 from=2990n

* TURN-ON SLEW
* vin 0, plates parked at vref, fingers turning on in the first track
let turn_on = (time gt 745n) * (time lt 1000n)
let slew_worst = 0
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
  let slew = -vecmin(deriv(v($plate)) * turn_on) / 1e9
  if slew > slew_worst
    let slew_worst = slew
  end
end

* CHECK
let failed = 0
foreach name $measures
  if $name = -1e30
    echo measure failed: $name
    let failed = 1
  end
end

* RESULTS
let vdda_v = v(vdda)[0]
let vgs_lo_over_vdda = vgs_lo / vdda_v
let vgs_hi_over_vdda = vgs_hi / vdda_v
let vgs_change = abs(vgs_hi - vgs_lo) / vgs_lo
let tau9_ns = (t63 - 1900.005n) * 1e9
let ron9_ohm = (drop_after - drop_before) / 100u
let fingers_off_margin_lo_ns = (t_drv_lo - t_off_lo) * 1e9
let fingers_off_margin_hi_ns = (t_drv_hi - t_off_hi) * 1e9
let fingers_off_margin_ns = fingers_off_margin_lo_ns
if fingers_off_margin_hi_ns < fingers_off_margin_ns
  let fingers_off_margin_ns = fingers_off_margin_hi_ns
end
if failed = 0
  echo "vdda = $&vdda_v"
  echo "vgs_lo = $&vgs_lo"
  echo "vgs_hi = $&vgs_hi"
  echo "vgs_lo_over_vdda = $&vgs_lo_over_vdda"
  echo "vgs_hi_over_vdda = $&vgs_hi_over_vdda"
  echo "vgs_change = $&vgs_change"
  echo "ron9_ohm = $&ron9_ohm"
  echo "tau9_ns = $&tau9_ns"
  echo "gate_over_vin_at_hold_lo_v = $&gate_hold_lo"
  echo "gate_over_vin_at_hold_hi_v = $&gate_hold_hi"
  echo "fingers_off_margin_lo_ns = $&fingers_off_margin_lo_ns"
  echo "fingers_off_margin_hi_ns = $&fingers_off_margin_hi_ns"
  echo "fingers_off_margin_ns = $&fingers_off_margin_ns"
  echo "slew_v_per_ns = $&slew_worst"
end
.endc

.end

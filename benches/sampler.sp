Sampler block check: boost, finger time constant, turn-on slew, discharge before hold, stress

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
xbclk clks 0 0 vdda vdda clk sky130_fd_sc_hd__buf_4
vsample samples 0 pulse(0 {vdd} 745.5n 0.1n 0.1n 249.9n 1u)
vpark parks 0 pulse({vdd} 0 745.5n 0.1n 0.1n 937.4n 1u)
vcmpen cmpens 0 pulse(0 {vdd} 1058n 0.1n 0.1n 624.9n 1u)
vdac9 dac9s 0 pulse(0 {vdd} 995.5n 0.1n 0.1n 687.4n 1u)
xbsample samples 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2
xbpark parks 0 0 vdda vdda park sky130_fd_sc_hd__buf_2
xbcmpen cmpens 0 0 vdda vdda cmp_en sky130_fd_sc_hd__buf_2
xbdac9 dac9s 0 0 vdda vdda dac9 sky130_fd_sc_hd__buf_2

* PHASES
xphase clk sample park cmp_en trk_e trk trk_b hold drv_en park_d cmp_clk vdda 0 phase_gen
* top switches (converter and reference array) and comparator clock
xltrke trk_e 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xlcmp cmp_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
* wiring to the drivers, about 30 fF each
xldrv drv_en 0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xlpark park_d 0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1

* 100 uA step into b9 late in the 0.05 V track, for the finger time constant
itau 0 b9 pwl(0 0 1900n 0 1900.01n 100u 1992n 100u 1992.01n 0)

* SAMPLER
xs vin b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd trk trk_b hold pwell vdda 0 sampler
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

.save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(bd) v(hold) v(pwell) v(trk) v(vdda) v(vin) v(xs.cbot) v(xs.ctop) v(xs.gap) v(xs.gap_s) v(xs.gate) v(xs.hold_l) v(xs.hold_n) v(xs.init_g) v(xs.kick) v(xs.on_g) v(xs.pgate) v(xs.pgq) v(xs.ret_p) v(xs.win) v(xs.win_b) v(xs.win_s) v(xs.winb_s) v(drv_en) v(top)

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

* STRESS
* every terminal pair of every sampler device, from the end of the reset hold
let window = time gt 700n
let pair_worst = 0
let forward_worst = -10
set pair_at = none
set forward_at = none
let x = vecmax(abs(0 - v(hold)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNhold1 0-hold"
end
let x = vecmax(abs(0 - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNground 0-pwell"
end
let x = vecmax(abs(0 - v(trk)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNkick 0-trk"
end
let x = vecmax(abs(0 - v(xs.cbot)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNbotgnd 0-xs.cbot"
end
let x = vecmax(abs(0 - v(xs.gap)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNgap1 0-xs.gap"
end
let x = vecmax(abs(0 - v(xs.hold_l)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNhold2 0-xs.hold_l"
end
let x = vecmax(abs(0 - v(xs.hold_n)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNhold1 0-xs.hold_n"
end
let x = vecmax(abs(0 - v(xs.kick)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNkick 0-xs.kick"
end
let x = vecmax(abs(0 - v(xs.win)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNwin1 0-xs.win"
end
let x = vecmax(abs(0 - v(xs.win_b)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNwin2 0-xs.win_b"
end
let x = vecmax(abs(v(b0) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf0 b0-pwell"
end
let x = vecmax(abs(v(b0) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf0 b0-vin"
end
let x = vecmax(abs(v(b0) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf0 b0-xs.gate"
end
let x = vecmax(abs(v(b1) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf1 b1-pwell"
end
let x = vecmax(abs(v(b1) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf1 b1-vin"
end
let x = vecmax(abs(v(b1) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf1 b1-xs.gate"
end
let x = vecmax(abs(v(b2) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf2 b2-pwell"
end
let x = vecmax(abs(v(b2) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf2 b2-vin"
end
let x = vecmax(abs(v(b2) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf2 b2-xs.gate"
end
let x = vecmax(abs(v(b3) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf3 b3-pwell"
end
let x = vecmax(abs(v(b3) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf3 b3-vin"
end
let x = vecmax(abs(v(b3) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf3 b3-xs.gate"
end
let x = vecmax(abs(v(b4) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf4 b4-pwell"
end
let x = vecmax(abs(v(b4) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf4 b4-vin"
end
let x = vecmax(abs(v(b4) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf4 b4-xs.gate"
end
let x = vecmax(abs(v(b5) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf5 b5-pwell"
end
let x = vecmax(abs(v(b5) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf5 b5-vin"
end
let x = vecmax(abs(v(b5) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf5 b5-xs.gate"
end
let x = vecmax(abs(v(b6) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf6 b6-pwell"
end
let x = vecmax(abs(v(b6) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf6 b6-vin"
end
let x = vecmax(abs(v(b6) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf6 b6-xs.gate"
end
let x = vecmax(abs(v(b7) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf7 b7-pwell"
end
let x = vecmax(abs(v(b7) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf7 b7-vin"
end
let x = vecmax(abs(v(b7) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf7 b7-xs.gate"
end
let x = vecmax(abs(v(b8) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf8 b8-pwell"
end
let x = vecmax(abs(v(b8) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf8 b8-vin"
end
let x = vecmax(abs(v(b8) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf8 b8-xs.gate"
end
let x = vecmax(abs(v(b9) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf9 b9-pwell"
end
let x = vecmax(abs(v(b9) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf9 b9-vin"
end
let x = vecmax(abs(v(b9) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNf9 b9-xs.gate"
end
let x = vecmax(abs(v(bd) - v(pwell)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNfd bd-pwell"
end
let x = vecmax(abs(v(bd) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNfd bd-vin"
end
let x = vecmax(abs(v(bd) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNfd bd-xs.gate"
end
let x = vecmax(abs(v(hold) - v(vdda)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPhold1 hold-vdda"
end
let x = vecmax(abs(v(hold) - v(xs.hold_n)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPhold1 hold-xs.hold_n"
end
let x = vecmax(abs(v(hold) - v(xs.win)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNwin1 hold-xs.win"
end
let x = vecmax(abs(v(hold) - v(xs.win_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwin1 hold-xs.win_s"
end
let x = vecmax(abs(v(pwell) - v(vdda)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNon pwell-vdda"
end
let x = vecmax(abs(v(pwell) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNbotin pwell-vin"
end
let x = vecmax(abs(v(pwell) - v(xs.cbot)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNong pwell-xs.cbot"
end
let x = vecmax(abs(v(pwell) - v(xs.ctop)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNtie pwell-xs.ctop"
end
let x = vecmax(abs(v(pwell) - v(xs.gap)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNret pwell-xs.gap"
end
let x = vecmax(abs(v(pwell) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNbotin pwell-xs.gate"
end
let x = vecmax(abs(v(pwell) - v(xs.hold_l)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNinitg pwell-xs.hold_l"
end
let x = vecmax(abs(v(pwell) - v(xs.init_g)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNinitg pwell-xs.init_g"
end
let x = vecmax(abs(v(pwell) - v(xs.kick)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNong pwell-xs.kick"
end
let x = vecmax(abs(v(pwell) - v(xs.on_g)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNong pwell-xs.on_g"
end
let x = vecmax(abs(v(pwell) - v(xs.pgate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNpgdn pwell-xs.pgate"
end
let x = vecmax(abs(v(pwell) - v(xs.pgq)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNpgdn pwell-xs.pgq"
end
let x = vecmax(abs(v(trk) - v(vdda)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPkick trk-vdda"
end
let x = vecmax(abs(v(trk) - v(xs.cbot)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPret2 trk-xs.cbot"
end
let x = vecmax(abs(v(trk) - v(xs.gap)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNgap1 trk-xs.gap"
end
let x = vecmax(abs(v(trk) - v(xs.gap_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPgap1 trk-xs.gap_s"
end
let x = vecmax(abs(v(trk) - v(xs.kick)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPkick trk-xs.kick"
end
let x = vecmax(abs(v(trk) - v(xs.ret_p)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPret2 trk-xs.ret_p"
end
let x = vecmax(abs(v(trk) - v(xs.win_b)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNwinb1 trk-xs.win_b"
end
let x = vecmax(abs(v(trk) - v(xs.winb_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwinb1 trk-xs.winb_s"
end
let x = vecmax(abs(v(vdda) - v(vin)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPret1 vdda-vin"
end
let x = vecmax(abs(v(vdda) - v(xs.cbot)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPcbot vdda-xs.cbot"
end
let x = vecmax(abs(v(vdda) - v(xs.ctop)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPcharge vdda-xs.ctop"
end
let x = vecmax(abs(v(vdda) - v(xs.gap)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPgap2 vdda-xs.gap"
end
let x = vecmax(abs(v(vdda) - v(xs.gap_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPgap1 vdda-xs.gap_s"
end
let x = vecmax(abs(v(vdda) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPcharge vdda-xs.gate"
end
let x = vecmax(abs(v(vdda) - v(xs.hold_l)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPhold2 vdda-xs.hold_l"
end
let x = vecmax(abs(v(vdda) - v(xs.hold_n)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPhold1 vdda-xs.hold_n"
end
let x = vecmax(abs(v(vdda) - v(xs.init_g)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPinitg vdda-xs.init_g"
end
let x = vecmax(abs(v(vdda) - v(xs.kick)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPkick vdda-xs.kick"
end
let x = vecmax(abs(v(vdda) - v(xs.on_g)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPong vdda-xs.on_g"
end
let x = vecmax(abs(v(vdda) - v(xs.pgate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPinit vdda-xs.pgate"
end
let x = vecmax(abs(v(vdda) - v(xs.pgq)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNon vdda-xs.pgq"
end
let x = vecmax(abs(v(vdda) - v(xs.ret_p)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPret1 vdda-xs.ret_p"
end
let x = vecmax(abs(v(vdda) - v(xs.win)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwin2 vdda-xs.win"
end
let x = vecmax(abs(v(vdda) - v(xs.win_b)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwin2 vdda-xs.win_b"
end
let x = vecmax(abs(v(vdda) - v(xs.win_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwin1 vdda-xs.win_s"
end
let x = vecmax(abs(v(vdda) - v(xs.winb_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwinb1 vdda-xs.winb_s"
end
let x = vecmax(abs(v(vin) - v(xs.cbot)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNbotin vin-xs.cbot"
end
let x = vecmax(abs(v(vin) - v(xs.gap)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNret vin-xs.gap"
end
let x = vecmax(abs(v(vin) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNbotin vin-xs.gate"
end
let x = vecmax(abs(v(vin) - v(xs.ret_p)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPret1 vin-xs.ret_p"
end
let x = vecmax(abs(v(vin) - v(xs.win_b)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPret1 vin-xs.win_b"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.ctop)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XCboot1 xs.cbot-xs.ctop"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.gap)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNret xs.cbot-xs.gap"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNbotin xs.cbot-xs.gate"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.hold_l)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNinitg xs.cbot-xs.hold_l"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.init_g)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNinitg xs.cbot-xs.init_g"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.kick)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNong xs.cbot-xs.kick"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.on_g)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNong xs.cbot-xs.on_g"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.pgate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNpgdn xs.cbot-xs.pgate"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.pgq)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNpgdn xs.cbot-xs.pgq"
end
let x = vecmax(abs(v(xs.cbot) - v(xs.ret_p)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPret2 xs.cbot-xs.ret_p"
end
let x = vecmax(abs(v(xs.ctop) - v(xs.gate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPcharge xs.ctop-xs.gate"
end
let x = vecmax(abs(v(xs.ctop) - v(xs.init_g)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPinit xs.ctop-xs.init_g"
end
let x = vecmax(abs(v(xs.ctop) - v(xs.pgate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPpgup xs.ctop-xs.pgate"
end
let x = vecmax(abs(v(xs.ctop) - v(xs.pgq)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPpgup xs.ctop-xs.pgq"
end
let x = vecmax(abs(v(xs.gap) - v(xs.gap_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPgap2 xs.gap-xs.gap_s"
end
let x = vecmax(abs(v(xs.gap) - v(xs.win_b)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPgap2 xs.gap-xs.win_b"
end
let x = vecmax(abs(v(xs.gap_s) - v(xs.win_b)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPgap2 xs.gap_s-xs.win_b"
end
let x = vecmax(abs(v(xs.gate) - v(xs.pgate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPramp xs.gate-xs.pgate"
end
let x = vecmax(abs(v(xs.hold_l) - v(xs.hold_n)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPhold2 xs.hold_l-xs.hold_n"
end
let x = vecmax(abs(v(xs.hold_l) - v(xs.init_g)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPinitg xs.hold_l-xs.init_g"
end
let x = vecmax(abs(v(xs.init_g) - v(xs.pgate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPinit xs.init_g-xs.pgate"
end
let x = vecmax(abs(v(xs.kick) - v(xs.on_g)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPong xs.kick-xs.on_g"
end
let x = vecmax(abs(v(xs.kick) - v(xs.pgate)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XCkick xs.kick-xs.pgate"
end
let x = vecmax(abs(v(xs.on_g) - v(xs.pgq)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMNon xs.on_g-xs.pgq"
end
let x = vecmax(abs(v(xs.pgate) - v(xs.pgq)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPpgup xs.pgate-xs.pgq"
end
let x = vecmax(abs(v(xs.ret_p) - v(xs.win_b)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPret1 xs.ret_p-xs.win_b"
end
let x = vecmax(abs(v(xs.win) - v(xs.win_b)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwin2 xs.win-xs.win_b"
end
let x = vecmax(abs(v(xs.win) - v(xs.win_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwin2 xs.win-xs.win_s"
end
let x = vecmax(abs(v(xs.win) - v(xs.winb_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwinb2 xs.win-xs.winb_s"
end
let x = vecmax(abs(v(xs.win_b) - v(xs.win_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwin2 xs.win_b-xs.win_s"
end
let x = vecmax(abs(v(xs.win_b) - v(xs.winb_s)) * window)
if x > pair_worst
  let pair_worst = x
  set pair_at = "XMPwinb2 xs.win_b-xs.winb_s"
end
let x = vecmax((0 - v(pwell)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNground 0-pwell"
end
let x = vecmax((0 - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPhold1 well 0-vdda"
end
let x = vecmax((0 - v(xs.cbot)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNbotgnd 0-xs.cbot"
end
let x = vecmax((0 - v(xs.ctop)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPcharge well 0-xs.ctop"
end
let x = vecmax((0 - v(xs.gap)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNgap1 0-xs.gap"
end
let x = vecmax((0 - v(xs.hold_l)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNhold2 0-xs.hold_l"
end
let x = vecmax((0 - v(xs.hold_n)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNhold1 0-xs.hold_n"
end
let x = vecmax((0 - v(xs.kick)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNkick 0-xs.kick"
end
let x = vecmax((0 - v(xs.win)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNwin1 0-xs.win"
end
let x = vecmax((0 - v(xs.win_b)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNwinb1 0-xs.win_b"
end
let x = vecmax((v(pwell) - v(b0)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf0 pwell-b0"
end
let x = vecmax((v(pwell) - v(b1)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf1 pwell-b1"
end
let x = vecmax((v(pwell) - v(b2)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf2 pwell-b2"
end
let x = vecmax((v(pwell) - v(b3)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf3 pwell-b3"
end
let x = vecmax((v(pwell) - v(b4)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf4 pwell-b4"
end
let x = vecmax((v(pwell) - v(b5)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf5 pwell-b5"
end
let x = vecmax((v(pwell) - v(b6)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf6 pwell-b6"
end
let x = vecmax((v(pwell) - v(b7)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf7 pwell-b7"
end
let x = vecmax((v(pwell) - v(b8)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf8 pwell-b8"
end
let x = vecmax((v(pwell) - v(b9)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNf9 pwell-b9"
end
let x = vecmax((v(pwell) - v(bd)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNfd pwell-bd"
end
let x = vecmax((v(pwell) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNon pwell-vdda"
end
let x = vecmax((v(pwell) - v(vin)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNbotin pwell-vin"
end
let x = vecmax((v(pwell) - v(xs.cbot)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNong pwell-xs.cbot"
end
let x = vecmax((v(pwell) - v(xs.gate)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNdis pwell-xs.gate"
end
let x = vecmax((v(pwell) - v(xs.init_g)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNinitg pwell-xs.init_g"
end
let x = vecmax((v(pwell) - v(xs.on_g)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNong pwell-xs.on_g"
end
let x = vecmax((v(pwell) - v(xs.pgate)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNpgdn pwell-xs.pgate"
end
let x = vecmax((v(pwell) - v(xs.pgq)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMNpgq pwell-xs.pgq"
end
let x = vecmax((v(vdda) - v(xs.ctop)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPcharge vdda-xs.ctop"
end
let x = vecmax((v(vin) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPret1 vin-vdda"
end
let x = vecmax((v(xs.cbot) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPret2 xs.cbot-vdda"
end
let x = vecmax((v(xs.gap) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPgap2 xs.gap-vdda"
end
let x = vecmax((v(xs.gap_s) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPgap1 xs.gap_s-vdda"
end
let x = vecmax((v(xs.gate) - v(xs.ctop)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPramp xs.gate-xs.ctop"
end
let x = vecmax((v(xs.hold_l) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPhold2 xs.hold_l-vdda"
end
let x = vecmax((v(xs.hold_n) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPhold1 xs.hold_n-vdda"
end
let x = vecmax((v(xs.init_g) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPinitg xs.init_g-vdda"
end
let x = vecmax((v(xs.kick) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPkick xs.kick-vdda"
end
let x = vecmax((v(xs.on_g) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPong xs.on_g-vdda"
end
let x = vecmax((v(xs.pgate) - v(xs.ctop)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPpgup xs.pgate-xs.ctop"
end
let x = vecmax((v(xs.pgq) - v(xs.ctop)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPpgq xs.pgq-xs.ctop"
end
let x = vecmax((v(xs.ret_p) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPret1 xs.ret_p-vdda"
end
let x = vecmax((v(xs.win) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPwin2 xs.win-vdda"
end
let x = vecmax((v(xs.win_b) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPwinb2 xs.win_b-vdda"
end
let x = vecmax((v(xs.win_s) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPwin1 xs.win_s-vdda"
end
let x = vecmax((v(xs.winb_s) - v(vdda)) * window - 10 * (1 - window))
if x > forward_worst
  let forward_worst = x
  set forward_at = "XMPwinb1 xs.winb_s-vdda"
end
let pair_margin = v(vdda)[0] - pair_worst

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
  echo "pair_worst_v = $&pair_worst"
  echo "pair_margin_v = $&pair_margin"
  echo "* worst pair at $pair_at"
  echo "forward_worst_v = $&forward_worst"
  echo "* worst junction at $forward_at"
end
.endc

.end

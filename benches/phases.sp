phases: phase generator sequences and non-overlap

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* CLOCK
* A clock tree buffer, then coiboot's own clock cell and its route.
vclk clk_src 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 31.15n 62.5n)
xbc1 clk_src vssa vssa vdda vdda clk_buf sky130_fd_sc_hd__buf_1
xbc2 clk_buf vssa vssa vdda vdda clk_pin sky130_fd_sc_hd__buf_4
xbc3 clk_pin vssa vssa vdda vdda clk sky130_fd_sc_hd__buf_1
cwc clk vssa 10f

* LOGIC REQUESTS, TWO CONVERSIONS FROM THE S = 15 STATE
vsample sample_src 0 pwl(0 0 10.5n 0 10.6n {vdd} 260.5n {vdd} 260.6n 0
+ 1010.5n 0 1010.6n {vdd} 1260.5n {vdd} 1260.6n 0)
vpark park_src 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 948n 0 948.1n {vdd}
+ 1010.5n {vdd} 1010.6n 0 1948n 0 1948.1n {vdd})
vcmp cmp_en_src 0 pwl(0 0 323n 0 323.1n {vdd} 948n {vdd} 948.1n 0
+ 1323n 0 1323.1n {vdd} 1948n {vdd} 1948.1n 0)
xbs sample_src vssa vssa vdda vdda sample sky130_fd_sc_hd__buf_1
xbp park_src vssa vssa vdda vdda park sky130_fd_sc_hd__buf_1
xbe cmp_en_src vssa vssa vdda vdda cmp_en sky130_fd_sc_hd__buf_1
cws sample vssa 10f
cwp park vssa 10f
cwe cmp_en vssa 10f

* PHASE GENERATOR
xdut clk sample park cmp_en trk_e trk hold drv_en park_d cmp_clk vdda vssa phase_gen

* NEXT STAGES
xltrke trk_e vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xltrk trk vssa sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlhold hold vssa sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xldrv drv_en vssa sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
xlpark park_d vssa sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
* The comparator itself loads cmp_clk, with both inputs near vcm and its
* output on the kit buffer that coiboot puts there.
vcmp_in cmp_in 0 {vcm}
xcmp cmp_in cmp_in cmp_clk cmp_out vdda vssa comparator
xcmp_out cmp_out vssa vssa vdda vdda cmp_out_l sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdda) v(trk_e) v(trk) v(hold) v(drv_en) v(park_d) v(cmp_clk)
tran 50p 2072.5n
let vh = v(vdda)[0] / 2

* SEPARATIONS
* Vectors are filled one element at a time, because compose reads "1 -2" as 1 - 2.
meas tran drv_hold0 trig v(drv_en) val=vh fall=1 td=9n targ v(hold) val=vh fall=1 td=9n
meas tran drv_hold1 trig v(drv_en) val=vh fall=1 td=1009n targ v(hold) val=vh fall=1 td=1009n
let drv_hold = vector(2)
let drv_hold[0] = drv_hold0
let drv_hold[1] = drv_hold1
let sep_drv_hold_ns = vecmin(drv_hold) * 1e9
echo "sep_drv_hold_ns = $&sep_drv_hold_ns"

meas tran hold_trk0 trig v(hold) val=vh fall=1 td=9n targ v(trk) val=vh rise=1 td=9n
meas tran hold_trk1 trig v(hold) val=vh fall=1 td=1009n targ v(trk) val=vh rise=1 td=1009n
let hold_trk = vector(2)
let hold_trk[0] = hold_trk0
let hold_trk[1] = hold_trk1
let sep_hold_trk_ns = vecmin(hold_trk) * 1e9
echo "sep_hold_trk_ns = $&sep_hold_trk_ns"

meas tran drv_park0 trig v(drv_en) val=vh fall=1 td=9n targ v(park_d) val=vh fall=1 td=9n
meas tran drv_park1 trig v(drv_en) val=vh fall=1 td=1009n targ v(park_d) val=vh fall=1 td=1009n
let drv_park = vector(2)
let drv_park[0] = drv_park0
let drv_park[1] = drv_park1
let sep_drv_park_ns = vecmin(drv_park) * 1e9
echo "sep_drv_park_ns = $&sep_drv_park_ns"

meas tran trke_trk0 trig v(trk_e) val=vh fall=1 td=259n targ v(trk) val=vh fall=1 td=259n
meas tran trke_trk1 trig v(trk_e) val=vh fall=1 td=1259n targ v(trk) val=vh fall=1 td=1259n
let trke_trk = vector(2)
let trke_trk[0] = trke_trk0
let trke_trk[1] = trke_trk1
let sep_trke_trk_ns = vecmin(trke_trk) * 1e9
echo "sep_trke_trk_ns = $&sep_trke_trk_ns"

meas tran trk_hold0 trig v(trk) val=vh fall=1 td=259n targ v(hold) val=vh rise=1 td=259n
meas tran trk_hold1 trig v(trk) val=vh fall=1 td=1259n targ v(hold) val=vh rise=1 td=1259n
let trk_hold = vector(2)
let trk_hold[0] = trk_hold0
let trk_hold[1] = trk_hold1
let sep_trk_hold_ns = vecmin(trk_hold) * 1e9
echo "sep_trk_hold_ns = $&sep_trk_hold_ns"

meas tran hold_drv0 trig v(hold) val=vh rise=1 td=259n targ v(drv_en) val=vh rise=1 td=259n
meas tran hold_drv1 trig v(hold) val=vh rise=1 td=1259n targ v(drv_en) val=vh rise=1 td=1259n
let hold_drv = vector(2)
let hold_drv[0] = hold_drv0
let hold_drv[1] = hold_drv1
let sep_hold_drv_ns = vecmin(hold_drv) * 1e9
echo "sep_hold_drv_ns = $&sep_hold_drv_ns"

meas tran trke_park0 trig v(trk_e) val=vh rise=1 td=946.5n targ v(park_d) val=vh rise=1 td=946.5n
meas tran trke_park1 trig v(trk_e) val=vh rise=1 td=1946.5n targ v(park_d) val=vh rise=1 td=1946.5n
let trke_park = vector(2)
let trke_park[0] = trke_park0
let trke_park[1] = trke_park1
let sep_trke_park_ns = vecmin(trke_park) * 1e9
echo "sep_trke_park_ns = $&sep_trke_park_ns"

let separations = vector(7)
let separations[0] = sep_drv_hold_ns
let separations[1] = sep_hold_trk_ns
let separations[2] = sep_drv_park_ns
let separations[3] = sep_trke_trk_ns
let separations[4] = sep_trk_hold_ns
let separations[5] = sep_hold_drv_ns
let separations[6] = sep_trke_park_ns
let sep_min_ns = vecmin(separations)
echo "sep_min_ns = $&sep_min_ns"

* TOP SWITCH ACROSS THE PARK TO TRACK EDGE
meas tran glitch0 min v(trk_e) from=9n to=71.5n
meas tran glitch1 min v(trk_e) from=1009n to=1071.5n
let glitches = vector(2)
let glitches[0] = glitch0
let glitches[1] = glitch1
let trke_glitch_v = vecmin(glitches)
echo "trke_glitch_v = $&trke_glitch_v"

* COMPARATOR CLOCK
meas tran high0 trig v(cmp_clk) val=vh rise=1 td=327.5n targ v(cmp_clk) val=vh fall=1 td=327.5n
meas tran high1 trig v(cmp_clk) val=vh rise=1 td=890n targ v(cmp_clk) val=vh fall=1 td=890n
meas tran high2 trig v(cmp_clk) val=vh rise=1 td=1327.5n targ v(cmp_clk) val=vh fall=1 td=1327.5n
let highs = vector(3)
let highs[0] = high0
let highs[1] = high1
let highs[2] = high2
let cmp_clk_high_ns = vecmin(highs) * 1e9
echo "cmp_clk_high_ns = $&cmp_clk_high_ns"
meas tran idle0 max v(cmp_clk) from=948.5n to=1322.5n
let cmp_clk_idle_v = idle0
echo "cmp_clk_idle_v = $&cmp_clk_idle_v"
.endc

.end

coiboot model fit: top plate against the reference top as the converter samples a held input

.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ANALOG@

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 1k

* CLOCK
* A buf_4 as the clock tree, then the buf_1 that drives phase_gen in coiboot
vclk clk_source 0 pulse(0 {vdd} 20n 0.5n 0.5n 30.75n 62.5n)
xbclk clk_source 0 0 vccd vccd clk_tree sky130_fd_sc_hd__buf_4
xbclk_a clk_tree 0 0 vccd vccd clk sky130_fd_sc_hd__buf_1

* LOGIC REQUESTS
* Parked for three cycles as after reset, then two samples as the logic takes
* them: four cycles of tracking, sample dropped 0.3 ns after a rising edge,
* one cycle held and one parked between them. Each request leaves through a
* buf_1, as in coiboot.
vsample sample_source 0 pwl(0 0 208.05n 0 208.15n {vdd} 458.05n {vdd} 458.15n 0
+ 583.05n 0 583.15n {vdd} 833.05n {vdd} 833.15n 0)
vpark park_source 0 pwl(0 {vdd} 208.05n {vdd} 208.15n 0 520.55n 0 520.65n {vdd} 583.05n {vdd} 583.15n 0)
xbsample sample_source 0 0 vccd vccd sample sky130_fd_sc_hd__buf_1
xbpark park_source 0 0 vccd vccd park sky130_fd_sc_hd__buf_1

* INPUT
* 0.25 V for the first sample and 1.25 V for the second, moved while parked
vin vin_source 0 pwl(0 0.25 515n 0.25 545n 1.25)
rin vin_source vin 50

* ANALOG CORE
* The MSB trial is requested throughout, and cmp_en stays low, so the
* comparator is held in reset as it is before its first decision.
xanalog vin vref vcm clk sample park 0 vccd 0 0 0 0 0 0 0 0 0 cmp_out vdda 0 coiboot_analog

* NEXT STAGE
* the logic's input cell, as in coiboot
xbcmp cmp_out 0 0 vccd vccd cmp_out_l sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdda) v(vin_source) v(xanalog.trk_e) v(xanalog.trk) v(xanalog.top) v(xanalog.cmp_ref)
+ v(xanalog.b9) v(xanalog.b8) v(xanalog.b7) v(xanalog.b6) v(xanalog.b5) v(xanalog.b4)
+ v(xanalog.b3) v(xanalog.b2) v(xanalog.b1) v(xanalog.b0) v(xanalog.bd)
tran 0.1n 845n 0 0.5n
let half = v(vdda)[0] / 2
let difference = v(xanalog.top) - v(xanalog.cmp_ref)

* PLATES AGAINST THE INPUT
let e9 = v(xanalog.b9) - v(vin_source)
let e8 = v(xanalog.b8) - v(vin_source)
let e7 = v(xanalog.b7) - v(vin_source)
let e6 = v(xanalog.b6) - v(vin_source)
let e5 = v(xanalog.b5) - v(vin_source)
let e4 = v(xanalog.b4) - v(vin_source)
let e3 = v(xanalog.b3) - v(vin_source)
let e2 = v(xanalog.b2) - v(vin_source)
let e1 = v(xanalog.b1) - v(vin_source)
let e0 = v(xanalog.b0) - v(vin_source)
let ed = v(xanalog.bd) - v(vin_source)

* EACH SAMPLE
* Read midway between the top switch opening and the fingers opening, when
* the top plate's charge is fixed and the plates are back near vin.
foreach event 1 2
  meas tran opened when v(xanalog.trk_e)=half fall=$event
  meas tran held when v(xanalog.trk)=half fall=$event
  let at = (opened + held) / 2
  meas tran input find v(vin_source) at=$&at
  meas tran top_ref find difference at=$&at
  set errors = ""
  foreach plate 9 8 7 6 5 4 3 2 1 0 d
    meas tran plate_error find e$plate at=$&at
    set errors = "$errors $&plate_error"
  end
  let opened_ns = opened * 1e9
  let held_ns = held * 1e9
  echo "sample = $event $&input $&opened_ns $&held_ns $&top_ref$errors"
end
quit
.endc

.end

coiboot model fit: unit capacitor and comparator offset spread, kit mismatch on

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* UNIT CAPACITORS
* Units of the array's own size, each with its own draw and its own 0 V
* source, whose current at 1 MHz gives the capacitance.
vunit drive 0 dc 0 ac 1
@UNITS@

* COMPARATORS
* inp steps from -25 mV by 2 mV a decision about vcm, 26 decisions at 40 MHz,
* so each comparator's output first rises at the decision after its own offset.
vinn inn 0 {vcm}
vinp inp 0 pwl(0 {vcm - 0.025} 10n {vcm - 0.025} 660n {vcm + 0.027})
vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 12.4n 25n)
@COMPARATORS@

.control
set num_threads=1
ac lin 1 1meg 1meg
@UNIT_PRINTS@
tran 0.2n 670n
let half = v(vdda)[0] / 2
@FLIP_PRINTS@
quit
.endc

.end

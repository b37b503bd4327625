coiboot slow ramp

.option num_threads=1
.include spice/coiboot_analog.spice
.include spice/coiboot.spice
.include benches/lib/converter.spice
.model coiboot_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/coiboot_sar.vvp"]

* INPUT
* 0.02 to 1.4777 V over 32 conversions, from 50 ohm. The step of 30.62 LSB
* a conversion moves the input across the whole of an LSB within a few codes.
* benches/ramp.tcl runs this deck as four segments of 8.5 us, each from
* reset, with the source, the stop time and the record set for its part.
vvin vin_source 0 pwl(0 0.02 32.5u 1.4777)
rvin vin_source vin 50

.save v(vin_source) v(xdut.xanalog.trk_e) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
* TMAX of 5 ns: ngspice otherwise caps the internal step at the 1 ns print step
.tran 1n 32.5u 0 5n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(vin_source) v(xdut.xanalog.trk_e) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata ramp.txt v(vin_source) v(xdut.xanalog.trk_e) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end

coiboot eight DC inputs

.option num_threads=1
.include spice/coiboot_analog.spice
.include spice/coiboot.spice
.include benches/lib/converter.spice
.model coiboot_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/coiboot_sar.vvp"]

* INPUT
* 0.05 + 0.2 k V, each level set in the middle of the conversion before its own.
vvin vin_source 0 pwl(0 0.05
+ 0.70u 0.05 0.71u 0.25 1.70u 0.25 1.71u 0.45 2.70u 0.45 2.71u 0.65 3.70u 0.65 3.71u 0.85
+ 4.70u 0.85 4.71u 1.05 5.70u 1.05 5.71u 1.25 6.70u 1.25 6.71u 1.45)
rvin vin_source vin 50

.save v(vin_source) v(xdut.xanalog.trk_e) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 1n 8.45u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(vin_source) v(xdut.xanalog.trk_e) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata dc8.txt v(vin_source) v(xdut.xanalog.trk_e) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end

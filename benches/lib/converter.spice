* SOLVER
* A device whose terminals moved less than the tolerances since its last
* evaluation keeps that evaluation, which takes about a third off a run, and
* KLU factors the matrix in a fifth less time than the default solver. The
* eight DC inputs give the same codes either way.
.option bypass=1 klu

* SUPPLIES
vvdda vdda 0 {vdd}
vvccd vccd 0 {vdd}

* REFERENCES
vvref vref_source 0 {vref}
rvref vref_source vref 10
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 1k

* CLOCK
* 16 MHz with 0.5 ns source edges, sharpened by a kit buffer as the clock tree would.
vclk clk_source 0 pulse(0 {vdd} 20n 0.5n 0.5n 30.75n 62.5n)
xclk clk_source 0 0 vccd vccd clk sky130_fd_sc_hd__buf_4

* RESET AND ENABLE
* Reset lasts three clock cycles, so the boot capacitor charges before the first track.
vrst rst_source 0 pwl(0 0 200n 0 200.5n {vdd})
xrst rst_source 0 0 vccd vccd rst_n sky130_fd_sc_hd__buf_2
ven en_source 0 {vdd}
xen en_source 0 0 vccd vccd en sky130_fd_sc_hd__buf_2

* CONVERTER
xdut vin vref vcm clk rst_n en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vccd 0 coiboot

* SUPPLIES AND REFERENCES
vvdda vdda 0 {vdd}
vvccd vccd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 1k

* CLOCK
* A clock tree buffer, then coiboot's own clock cell.
vclk clk_source 0 pulse(0 {vdd} 20n 0.5n 0.5n 30.75n 62.5n)
xclk clk_source 0 0 vccd vccd clk_pin sky130_fd_sc_hd__buf_4
xclk_in clk_pin 0 0 vccd vccd clk sky130_fd_sc_hd__buf_1

* LOGIC STAND-IN
* Eight-cycle frames of 500 ns, with edges 0.5 ns after the rising clock edge,
* as from the logic's registers, through the same kit buffers. Track in
* cycles 0 to 3, MSB trial in 4 and 5, the sample's own code in 6 and 7
* (benches/lib/sfdr_codes.spice, which the deck includes), and park in 7
* only, as the logic parks, so the park's charge follows the code.
vsample sample_source 0 pulse(0 {vdd} 20.5n 0.1n 0.1n 249.9n 500n)
vpark park_source 0 pulse({vdd} 0 20.5n 0.1n 0.1n 437.4n 500n)
xsample sample_source 0 0 vccd vccd sample sky130_fd_sc_hd__buf_1
xpark park_source 0 0 vccd vccd park sky130_fd_sc_hd__buf_1
xlow 0 0 0 vccd vccd low sky130_fd_sc_hd__buf_1

* ANALOG CORE
xanalog vin vref vcm clk sample park low
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_out vdda 0 coiboot_analog
xcmp_load cmp_out 0 0 vccd vccd cmp_load sky130_fd_sc_hd__buf_2

cmp_speed: comparator decision time beyond its own offset, inputs loaded as in the converter

.include @HEADER@
.include @NETLIST@
.include @CELLS@

.param dv=0 pre=-0.02 vbot=0.4

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* VCM SOURCE AND DECOUPLING
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 1k
xcm1 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm6 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm7 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm8 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm9 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm10 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ARRAY AND REFERENCE ARRAY
* inp is the array's top plate with every bottom plate driven together, and inn
* the reference array's top plate with its bottom plates grounded, as in the
* converter. Both top switches are the array's own.
xarray bot bot bot bot bot bot bot bot bot bot bot inp vcm trk_e vdda vssa cdac
xreplica ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom
+ ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom inn vcm trk_e vdda vssa cdac
xrref ref_bottom vssa sky130_fd_pr__res_generic_po w=2 l=1.6

* Every trial first decides pre, which leaves the latch against the polarity
* under test, then retracks the top plate and decides dv.
vbot bot_src 0 pwl(0 {vbot} 3n {vbot} 3.2n {vbot+pre} 15n {vbot+pre} 15.2n {vbot} 32n {vbot} 32.2n {vbot+dv})
rbot bot_src bot_in 50
xmbot bot_in vdda bot vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* TOP SWITCH PHASE
vtrk trk_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 17n 0 17.1n {vdd} 30n {vdd} 30.1n 0)
xbt1 trk_src vssa vssa vdda vdda trk_buf sky130_fd_sc_hd__buf_1
xbt2 trk_buf vssa vssa vdda vdda trk_e sky130_fd_sc_hd__buf_2

* CLOCK
vclk clk_src 0 pwl(0 0 6n 0 6.1n {vdd} 14n {vdd} 14.1n 0 38n 0 38.1n {vdd} 59n {vdd})
xbc1 clk_src vssa vssa vdda vdda clk_buf sky130_fd_sc_hd__buf_1
xbc2 clk_buf vssa vssa vdda vdda clk sky130_fd_sc_hd__buf_4
xwclk clk vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* COMPARATOR AND NEXT STAGE
xdut inp inn clk out vdda vssa comparator
xwout out vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xload out vssa vssa vdda vdda load_out sky130_fd_sc_hd__buf_2

@CONTROL@

.end

* leaf cells for the stress measurement tests
.subckt sampler vin b9 hold pwell vdda vssa
XM1 b9 boost vin pwell sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4 ad=1 as=1
+ pd=1 ps=1
XM2 boost gate_p cbt cbt sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
XC1 cbt cbb sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XM3 b9 hold vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM4 vin boost b9 pwell sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends sampler
.subckt other a b
XM9 a b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends other

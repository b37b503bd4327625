* two-level converter for the stress measurement tests
.subckt coiboot_analog vin vref sample b9 vdda vssa
xsampler vin b9 sample pwell vdda vssa sampler
xcwell pwell vdda sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
cw_vin vin vssa 30f
.ends coiboot_analog
.subckt coiboot vin vref clk code9 vdda vccd vssa
xanalog vin vref sample_a b9_out vdda vssa coiboot_analog
xout clk vssa vssa vccd vccd sample_a sky130_fd_sc_hd__buf_2
.ends coiboot

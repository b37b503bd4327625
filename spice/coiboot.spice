.subckt coiboot vin vref vcm clk rst_n en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vccd vssa

* ANALOG CORE
xanalog vin vref vcm clk_a sample_a park_a cmp_en_a
+ dac9_a dac8_a dac7_a dac6_a dac5_a dac4_a dac3_a dac2_a dac1_a dac0_a cmp_out vdda vssa coiboot_analog

* LOGIC INPUT CELLS
xin_clk clk vssa vssa vccd vccd clk_l sky130_fd_sc_hd__buf_2
xin_rst_n rst_n vssa vssa vccd vccd rst_n_l sky130_fd_sc_hd__buf_2
xin_en en vssa vssa vccd vccd en_l sky130_fd_sc_hd__buf_2
xin_cmp_out cmp_out vssa vssa vccd vccd cmp_out_l sky130_fd_sc_hd__buf_2

* PHASE_GEN CLOCK CELL
xclk_a clk vssa vssa vccd vccd clk_a sky130_fd_sc_hd__buf_1

* SAR LOGIC
* The model line, coiboot_sar_logic, is given by the testbench because it names the compiled logic's path.
abridge_in [clk_l rst_n_l en_l cmp_out_l] [clk_q rst_n_q en_q cmp_q] coiboot_to_logic
alogic [clk_q rst_n_q en_q cmp_q]
+ [sample_q park_q cmp_en_q dac9_q dac8_q dac7_q dac6_q dac5_q dac4_q dac3_q dac2_q dac1_q dac0_q
+ code9_q code8_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q valid_q] coiboot_sar_logic
* The codes and valid leave the bridge as they are, because they feed no analog block.
abridge_out [sample_q park_q cmp_en_q dac9_q dac8_q dac7_q dac6_q dac5_q dac4_q dac3_q dac2_q dac1_q dac0_q
+ code9_q code8_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q valid_q]
+ [sample_v park_v cmp_en_v dac9_v dac8_v dac7_v dac6_v dac5_v dac4_v dac3_v dac2_v dac1_v dac0_v
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] coiboot_from_logic

.model coiboot_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model coiboot_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* LOGIC OUTPUT CELLS
* Every cell that drives phase_gen, xclk_a included, is a buf_1. Such a net
* carries a few gates and a short route, and a buf_2 or buf_4 output stage
* kicks it 0.15 to 0.2 V past a rail at ss_cold through its own gate overlap.
* A buf_1 with the route keeps it within 0.05 V.
xout_sample sample_v vssa vssa vccd vccd sample_a sky130_fd_sc_hd__buf_1
xout_park park_v vssa vssa vccd vccd park_a sky130_fd_sc_hd__buf_1
xout_cmp_en cmp_en_v vssa vssa vccd vccd cmp_en_a sky130_fd_sc_hd__buf_1
xout_dac9 dac9_v vssa vssa vccd vccd dac9_a sky130_fd_sc_hd__buf_2
xout_dac8 dac8_v vssa vssa vccd vccd dac8_a sky130_fd_sc_hd__buf_2
xout_dac7 dac7_v vssa vssa vccd vccd dac7_a sky130_fd_sc_hd__buf_2
xout_dac6 dac6_v vssa vssa vccd vccd dac6_a sky130_fd_sc_hd__buf_2
xout_dac5 dac5_v vssa vssa vccd vccd dac5_a sky130_fd_sc_hd__buf_2
xout_dac4 dac4_v vssa vssa vccd vccd dac4_a sky130_fd_sc_hd__buf_2
xout_dac3 dac3_v vssa vssa vccd vccd dac3_a sky130_fd_sc_hd__buf_2
xout_dac2 dac2_v vssa vssa vccd vccd dac2_a sky130_fd_sc_hd__buf_2
xout_dac1 dac1_v vssa vssa vccd vccd dac1_a sky130_fd_sc_hd__buf_2
xout_dac0 dac0_v vssa vssa vccd vccd dac0_a sky130_fd_sc_hd__buf_2

.ends coiboot

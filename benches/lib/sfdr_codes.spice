* Typed out by tools/sfdr_codes.tcl: rerun it rather than edit this file.
* Each frame's code is the ideal code of the input 1.5 ns after trk_e falls.
vdac9 dac9_source 0 pwl(0 0 270.5n 0 270.6n {vdd} 520.5n {vdd} 520.6n 0 770.5n 0 770.6n {vdd} 
+ 1020.5n {vdd} 1020.6n 0 1270.5n 0 1270.6n {vdd} 1395.5n {vdd} 1395.6n 0 1770.5n 0 1770.6n {vdd} 
+ 1895.5n {vdd} 1895.6n 0 2270.5n 0 2270.6n {vdd} 2520.5n {vdd} 2520.6n 0 2770.5n 0 2770.6n {vdd} 
+ 3020.5n {vdd} 3020.6n 0 3270.5n 0 3270.6n {vdd} 3395.5n {vdd} 3395.6n 0 3770.5n 0 3770.6n {vdd} 
+ 3895.5n {vdd} 3895.6n 0 4270.5n 0 4270.6n {vdd} 4395.5n {vdd} 4395.6n 0 4770.5n 0 4770.6n {vdd} 
+ 5020.5n {vdd} 5020.6n 0 5270.5n 0 5270.6n {vdd} 5520.5n {vdd} 5520.6n 0 5770.5n 0 5770.6n {vdd} 
+ 5895.5n {vdd} 5895.6n 0 6270.5n 0 6270.6n {vdd} 6395.5n {vdd} 6395.6n 0 6770.5n 0 6770.6n {vdd} 
+ 7020.5n {vdd} 7020.6n 0 7270.5n 0 7270.6n {vdd} 7520.5n {vdd} 7520.6n 0 7770.5n 0 7770.6n {vdd} 
+ 7895.5n {vdd} 7895.6n 0 8270.5n 0 8270.6n {vdd} 8395.5n {vdd} 8395.6n 0 8770.5n 0 8770.6n {vdd} 
+ 9020.5n {vdd} 9020.6n 0 9270.5n 0 9270.6n {vdd} 9520.5n {vdd} 9520.6n 0 9770.5n 0 9770.6n {vdd} 
+ 9895.5n {vdd} 9895.6n 0 10270.5n 0 10270.6n {vdd} 10395.5n {vdd} 10395.6n 0 10770.5n 0 
+ 10770.6n {vdd} 11020.5n {vdd} 11020.6n 0 11270.5n 0 11270.6n {vdd} 11520.5n {vdd} 11520.6n 0 
+ 11770.5n 0 11770.6n {vdd} 11895.5n {vdd} 11895.6n 0 12270.5n 0 12270.6n {vdd} 12395.5n {vdd} 
+ 12395.6n 0 12770.5n 0 12770.6n {vdd} 12895.5n {vdd} 12895.6n 0 13270.5n 0 13270.6n {vdd} 
+ 13520.5n {vdd} 13520.6n 0 13770.5n 0 13770.6n {vdd} 14020.5n {vdd} 14020.6n 0 14270.5n 0 
+ 14270.6n {vdd} 14395.5n {vdd} 14395.6n 0 14770.5n 0 14770.6n {vdd} 14895.5n {vdd} 14895.6n 0 
+ 15270.5n 0 15270.6n {vdd} 15520.5n {vdd} 15520.6n 0 15770.5n 0 15770.6n {vdd} 16020.5n {vdd} 
+ 16020.6n 0 16270.5n 0 16270.6n {vdd} 16395.5n {vdd} 16395.6n 0 16770.5n 0 16770.6n {vdd} 
+ 16895.5n {vdd} 16895.6n 0 17270.5n 0 17270.6n {vdd} 17520.5n {vdd} 17520.6n 0 17770.5n 0 
+ 17770.6n {vdd} 18020.5n {vdd} 18020.6n 0 18270.5n 0 18270.6n {vdd} 18395.5n {vdd} 18395.6n 0 
+ 18770.5n 0 18770.6n {vdd} 18895.5n {vdd} 18895.6n 0 19270.5n 0 19270.6n {vdd} 19520.5n {vdd} 
+ 19520.6n 0 19770.5n 0 19770.6n {vdd} 20020.5n {vdd} 20020.6n 0 20270.5n 0 20270.6n {vdd} 
+ 20520.5n {vdd} 20520.6n 0 20770.5n 0 20770.6n {vdd} 20895.5n {vdd} 20895.6n 0 21270.5n 0 
+ 21270.6n {vdd} 21395.5n {vdd} 21395.6n 0 21770.5n 0 21770.6n {vdd} 22020.5n {vdd} 22020.6n 0 
+ 22270.5n 0 22270.6n {vdd} 22520.5n {vdd} 22520.6n 0 22770.5n 0 22770.6n {vdd} 22895.5n {vdd} 
+ 22895.6n 0 23270.5n 0 23270.6n {vdd} 23395.5n {vdd} 23395.6n 0 23770.5n 0 23770.6n {vdd} 
+ 24020.5n {vdd} 24020.6n 0 24270.5n 0 24270.6n {vdd} 24520.5n {vdd} 24520.6n 0 24770.5n 0 
+ 24770.6n {vdd} 24895.5n {vdd} 24895.6n 0 25270.5n 0 25270.6n {vdd} 25395.5n {vdd} 25395.6n 0 
+ 25770.5n 0 25770.6n {vdd} 26020.5n {vdd} 26020.6n 0 26270.5n 0 26270.6n {vdd} 26520.5n {vdd} 
+ 26520.6n 0 26770.5n 0 26770.6n {vdd} 26895.5n {vdd} 26895.6n 0 27270.5n 0 27270.6n {vdd} 
+ 27395.5n {vdd} 27395.6n 0 27770.5n 0 27770.6n {vdd} 28020.5n {vdd} 28020.6n 0 28270.5n 0 
+ 28270.6n {vdd} 28520.5n {vdd} 28520.6n 0 28770.5n 0 28770.6n {vdd} 29020.5n {vdd} 29020.6n 0 
+ 29270.5n 0 29270.6n {vdd} 29395.5n {vdd} 29395.6n 0 29770.5n 0 29770.6n {vdd} 29895.5n {vdd} 
+ 29895.6n 0 30270.5n 0 30270.6n {vdd} 30520.5n {vdd} 30520.6n 0 30770.5n 0 30770.6n {vdd} 
+ 31020.5n {vdd} 31020.6n 0 31270.5n 0 31270.6n {vdd} 31395.5n {vdd} 31395.6n 0 31770.5n 0 
+ 31770.6n {vdd} 31895.5n {vdd} 31895.6n 0 32270.5n 0 32270.6n {vdd} 32520.5n {vdd} 32520.6n 0 
+ 32770.5n 0 32770.6n {vdd})
xdac9 dac9_source 0 0 vccd vccd dac9 sky130_fd_sc_hd__buf_2
vdac8 dac8_source 0 pwl(0 0 395.5n 0 395.6n {vdd} 520.5n {vdd} 520.6n 0 895.5n 0 895.6n {vdd} 
+ 1020.5n {vdd} 1020.6n 0 2895.5n 0 2895.6n {vdd} 3020.5n {vdd} 3020.6n 0 3395.5n 0 3395.6n {vdd} 
+ 3520.5n {vdd} 3520.6n 0 4395.5n 0 4395.6n {vdd} 4520.5n {vdd} 4520.6n 0 4895.5n 0 4895.6n {vdd} 
+ 5020.5n {vdd} 5020.6n 0 6395.5n 0 6395.6n {vdd} 6520.5n {vdd} 6520.6n 0 6895.5n 0 6895.6n {vdd} 
+ 7020.5n {vdd} 7020.6n 0 7395.5n 0 7395.6n {vdd} 7520.5n {vdd} 7520.6n 0 8895.5n 0 8895.6n {vdd} 
+ 9020.5n {vdd} 9020.6n 0 9395.5n 0 9395.6n {vdd} 9520.5n {vdd} 9520.6n 0 9895.5n 0 9895.6n {vdd} 
+ 10020.5n {vdd} 10020.6n 0 11395.5n 0 11395.6n {vdd} 11520.5n {vdd} 11520.6n 0 11895.5n 0 
+ 11895.6n {vdd} 12020.5n {vdd} 12020.6n 0 12895.5n 0 12895.6n {vdd} 13020.5n {vdd} 13020.6n 0 
+ 13395.5n 0 13395.6n {vdd} 13520.5n {vdd} 13520.6n 0 15395.5n 0 15395.6n {vdd} 15520.5n {vdd} 
+ 15520.6n 0 15895.5n 0 15895.6n {vdd} 16020.5n {vdd} 16020.6n 0 17395.5n 0 17395.6n {vdd} 
+ 17520.5n {vdd} 17520.6n 0 17895.5n 0 17895.6n {vdd} 18020.5n {vdd} 18020.6n 0 18395.5n 0 
+ 18395.6n {vdd} 18520.5n {vdd} 18520.6n 0 19895.5n 0 19895.6n {vdd} 20020.5n {vdd} 20020.6n 0 
+ 21395.5n 0 21395.6n {vdd} 21520.5n {vdd} 21520.6n 0 21895.5n 0 21895.6n {vdd} 22020.5n {vdd} 
+ 22020.6n 0 23895.5n 0 23895.6n {vdd} 24020.5n {vdd} 24020.6n 0 24395.5n 0 24395.6n {vdd} 
+ 24520.5n {vdd} 24520.6n 0 26395.5n 0 26395.6n {vdd} 26520.5n {vdd} 26520.6n 0 26895.5n 0 
+ 26895.6n {vdd} 27020.5n {vdd} 27020.6n 0 28395.5n 0 28395.6n {vdd} 28520.5n {vdd} 28520.6n 0 
+ 29895.5n 0 29895.6n {vdd} 30020.5n {vdd} 30020.6n 0 30395.5n 0 30395.6n {vdd} 30520.5n {vdd} 
+ 30520.6n 0 30895.5n 0 30895.6n {vdd} 31020.5n {vdd} 31020.6n 0 32395.5n 0 32395.6n {vdd} 
+ 32520.5n {vdd} 32520.6n 0 32895.5n 0 32895.6n {vdd})
xdac8 dac8_source 0 0 vccd vccd dac8 sky130_fd_sc_hd__buf_2
vdac7 dac7_source 0 pwl(0 0 895.5n 0 895.6n {vdd} 1020.5n {vdd} 1020.6n 0 1395.5n 0 1395.6n {vdd} 
+ 1520.5n {vdd} 1520.6n 0 2395.5n 0 2395.6n {vdd} 2520.5n {vdd} 2520.6n 0 2895.5n 0 2895.6n {vdd} 
+ 3020.5n {vdd} 3020.6n 0 3395.5n 0 3395.6n {vdd} 3520.5n {vdd} 3520.6n 0 4395.5n 0 4395.6n {vdd} 
+ 4520.5n {vdd} 4520.6n 0 4895.5n 0 4895.6n {vdd} 5020.5n {vdd} 5020.6n 0 6895.5n 0 6895.6n {vdd} 
+ 7020.5n {vdd} 7020.6n 0 7895.5n 0 7895.6n {vdd} 8020.5n {vdd} 8020.6n 0 8395.5n 0 8395.6n {vdd} 
+ 8520.5n {vdd} 8520.6n 0 9395.5n 0 9395.6n {vdd} 9520.5n {vdd} 9520.6n 0 11395.5n 0 11395.6n {vdd} 
+ 11520.5n {vdd} 11520.6n 0 11895.5n 0 11895.6n {vdd} 12020.5n {vdd} 12020.6n 0 12895.5n 0 
+ 12895.6n {vdd} 13020.5n {vdd} 13020.6n 0 13395.5n 0 13395.6n {vdd} 13520.5n {vdd} 13520.6n 0 
+ 13895.5n 0 13895.6n {vdd} 14020.5n {vdd} 14020.6n 0 14895.5n 0 14895.6n {vdd} 15020.5n {vdd} 
+ 15020.6n 0 15395.5n 0 15395.6n {vdd} 15520.5n {vdd} 15520.6n 0 16395.5n 0 16395.6n {vdd} 
+ 16520.5n {vdd} 16520.6n 0 17895.5n 0 17895.6n {vdd} 18020.5n {vdd} 18020.6n 0 19895.5n 0 
+ 19895.6n {vdd} 20020.5n {vdd} 20020.6n 0 21395.5n 0 21395.6n {vdd} 21520.5n {vdd} 21520.6n 0 
+ 21895.5n 0 21895.6n {vdd} 22020.5n {vdd} 22020.6n 0 22395.5n 0 22395.6n {vdd} 22520.5n {vdd} 
+ 22520.6n 0 23395.5n 0 23395.6n {vdd} 23520.5n {vdd} 23520.6n 0 24895.5n 0 24895.6n {vdd} 
+ 25020.5n {vdd} 25020.6n 0 25895.5n 0 25895.6n {vdd} 26020.5n {vdd} 26020.6n 0 26395.5n 0 
+ 26395.6n {vdd} 26520.5n {vdd} 26520.6n 0 26895.5n 0 26895.6n {vdd} 27020.5n {vdd} 27020.6n 0 
+ 28395.5n 0 28395.6n {vdd} 28520.5n {vdd} 28520.6n 0 30395.5n 0 30395.6n {vdd} 30520.5n {vdd} 
+ 30520.6n 0 31895.5n 0 31895.6n {vdd} 32020.5n {vdd} 32020.6n 0 32895.5n 0 32895.6n {vdd})
xdac7 dac7_source 0 0 vccd vccd dac7 sky130_fd_sc_hd__buf_2
vdac6 dac6_source 0 pwl(0 0 395.5n 0 395.6n {vdd} 520.5n {vdd} 520.6n 0 1395.5n 0 1395.6n {vdd} 
+ 1520.5n {vdd} 1520.6n 0 2895.5n 0 2895.6n {vdd} 3020.5n {vdd} 3020.6n 0 4395.5n 0 4395.6n {vdd} 
+ 4520.5n {vdd} 4520.6n 0 4895.5n 0 4895.6n {vdd} 5020.5n {vdd} 5020.6n 0 5395.5n 0 5395.6n {vdd} 
+ 5520.5n {vdd} 5520.6n 0 10895.5n 0 10895.6n {vdd} 11020.5n {vdd} 11020.6n 0 11395.5n 0 
+ 11395.6n {vdd} 11520.5n {vdd} 11520.6n 0 11895.5n 0 11895.6n {vdd} 12020.5n {vdd} 12020.6n 0 
+ 13395.5n 0 13395.6n {vdd} 13520.5n {vdd} 13520.6n 0 14895.5n 0 14895.6n {vdd} 15020.5n {vdd} 
+ 15020.6n 0 15895.5n 0 15895.6n {vdd} 16020.5n {vdd} 16020.6n 0 16895.5n 0 16895.6n {vdd} 
+ 17020.5n {vdd} 17020.6n 0 17895.5n 0 17895.6n {vdd} 18020.5n {vdd} 18020.6n 0 18395.5n 0 
+ 18395.6n {vdd} 18520.5n {vdd} 18520.6n 0 19395.5n 0 19395.6n {vdd} 19520.5n {vdd} 19520.6n 0 
+ 19895.5n 0 19895.6n {vdd} 20020.5n {vdd} 20020.6n 0 21895.5n 0 21895.6n {vdd} 22020.5n {vdd} 
+ 22020.6n 0 22395.5n 0 22395.6n {vdd} 22520.5n {vdd} 22520.6n 0 22895.5n 0 22895.6n {vdd} 
+ 23020.5n {vdd} 23020.6n 0 23395.5n 0 23395.6n {vdd} 23520.5n {vdd} 23520.6n 0 23895.5n 0 
+ 23895.6n {vdd} 24020.5n {vdd} 24020.6n 0 24395.5n 0 24395.6n {vdd} 24520.5n {vdd} 24520.6n 0 
+ 24895.5n 0 24895.6n {vdd} 25020.5n {vdd} 25020.6n 0 25395.5n 0 25395.6n {vdd} 25520.5n {vdd} 
+ 25520.6n 0 25895.5n 0 25895.6n {vdd} 26020.5n {vdd} 26020.6n 0 26395.5n 0 26395.6n {vdd} 
+ 26520.5n {vdd} 26520.6n 0 28395.5n 0 28395.6n {vdd} 28520.5n {vdd} 28520.6n 0 28895.5n 0 
+ 28895.6n {vdd} 29020.5n {vdd} 29020.6n 0 29895.5n 0 29895.6n {vdd} 30020.5n {vdd} 30020.6n 0 
+ 30395.5n 0 30395.6n {vdd} 30520.5n {vdd} 30520.6n 0 31395.5n 0 31395.6n {vdd} 31520.5n {vdd} 
+ 31520.6n 0 32395.5n 0 32395.6n {vdd} 32520.5n {vdd} 32520.6n 0)
xdac6 dac6_source 0 0 vccd vccd dac6 sky130_fd_sc_hd__buf_2
vdac5 dac5_source 0 pwl(0 0 1395.5n 0 1395.6n {vdd} 1520.5n {vdd} 1520.6n 0 1895.5n 0 1895.6n {vdd} 
+ 2020.5n {vdd} 2020.6n 0 2395.5n 0 2395.6n {vdd} 2520.5n {vdd} 2520.6n 0 2895.5n 0 2895.6n {vdd} 
+ 3020.5n {vdd} 3020.6n 0 3395.5n 0 3395.6n {vdd} 3520.5n {vdd} 3520.6n 0 4395.5n 0 4395.6n {vdd} 
+ 4520.5n {vdd} 4520.6n 0 4895.5n 0 4895.6n {vdd} 5020.5n {vdd} 5020.6n 0 5395.5n 0 5395.6n {vdd} 
+ 5520.5n {vdd} 5520.6n 0 5895.5n 0 5895.6n {vdd} 6020.5n {vdd} 6020.6n 0 6395.5n 0 6395.6n {vdd} 
+ 6520.5n {vdd} 6520.6n 0 6895.5n 0 6895.6n {vdd} 7020.5n {vdd} 7020.6n 0 7395.5n 0 7395.6n {vdd} 
+ 7520.5n {vdd} 7520.6n 0 8895.5n 0 8895.6n {vdd} 9020.5n {vdd} 9020.6n 0 9395.5n 0 9395.6n {vdd} 
+ 9520.5n {vdd} 9520.6n 0 9895.5n 0 9895.6n {vdd} 10020.5n {vdd} 10020.6n 0 10395.5n 0 
+ 10395.6n {vdd} 10520.5n {vdd} 10520.6n 0 10895.5n 0 10895.6n {vdd} 11020.5n {vdd} 11020.6n 0 
+ 11395.5n 0 11395.6n {vdd} 11520.5n {vdd} 11520.6n 0 11895.5n 0 11895.6n {vdd} 12020.5n {vdd} 
+ 12020.6n 0 12895.5n 0 12895.6n {vdd} 13020.5n {vdd} 13020.6n 0 13395.5n 0 13395.6n {vdd} 
+ 13520.5n {vdd} 13520.6n 0 13895.5n 0 13895.6n {vdd} 14020.5n {vdd} 14020.6n 0 14395.5n 0 
+ 14395.6n {vdd} 14520.5n {vdd} 14520.6n 0 14895.5n 0 14895.6n {vdd} 15020.5n {vdd} 15020.6n 0 
+ 16395.5n 0 16395.6n {vdd} 16520.5n {vdd} 16520.6n 0 16895.5n 0 16895.6n {vdd} 17020.5n {vdd} 
+ 17020.6n 0 19895.5n 0 19895.6n {vdd} 20020.5n {vdd} 20020.6n 0 23895.5n 0 23895.6n {vdd} 
+ 24020.5n {vdd} 24020.6n 0 24395.5n 0 24395.6n {vdd} 24520.5n {vdd} 24520.6n 0 28395.5n 0 
+ 28395.6n {vdd} 28520.5n {vdd} 28520.6n 0 31395.5n 0 31395.6n {vdd} 31520.5n {vdd} 31520.6n 0 
+ 31895.5n 0 31895.6n {vdd} 32020.5n {vdd} 32020.6n 0)
xdac5 dac5_source 0 0 vccd vccd dac5 sky130_fd_sc_hd__buf_2
vdac4 dac4_source 0 pwl(0 0 395.5n 0 395.6n {vdd} 520.5n {vdd} 520.6n 0 895.5n 0 895.6n {vdd} 
+ 1020.5n {vdd} 1020.6n 0 1395.5n 0 1395.6n {vdd} 1520.5n {vdd} 1520.6n 0 1895.5n 0 1895.6n {vdd} 
+ 2020.5n {vdd} 2020.6n 0 3395.5n 0 3395.6n {vdd} 3520.5n {vdd} 3520.6n 0 4895.5n 0 4895.6n {vdd} 
+ 5020.5n {vdd} 5020.6n 0 5395.5n 0 5395.6n {vdd} 5520.5n {vdd} 5520.6n 0 6895.5n 0 6895.6n {vdd} 
+ 7020.5n {vdd} 7020.6n 0 9395.5n 0 9395.6n {vdd} 9520.5n {vdd} 9520.6n 0 10895.5n 0 10895.6n {vdd} 
+ 11020.5n {vdd} 11020.6n 0 11395.5n 0 11395.6n {vdd} 11520.5n {vdd} 11520.6n 0 12895.5n 0 
+ 12895.6n {vdd} 13020.5n {vdd} 13020.6n 0 14395.5n 0 14395.6n {vdd} 14520.5n {vdd} 14520.6n 0 
+ 14895.5n 0 14895.6n {vdd} 15020.5n {vdd} 15020.6n 0 15395.5n 0 15395.6n {vdd} 15520.5n {vdd} 
+ 15520.6n 0 15895.5n 0 15895.6n {vdd} 16020.5n {vdd} 16020.6n 0 18395.5n 0 18395.6n {vdd} 
+ 18520.5n {vdd} 18520.6n 0 18895.5n 0 18895.6n {vdd} 19020.5n {vdd} 19020.6n 0 19895.5n 0 
+ 19895.6n {vdd} 20020.5n {vdd} 20020.6n 0 20395.5n 0 20395.6n {vdd} 20520.5n {vdd} 20520.6n 0 
+ 21895.5n 0 21895.6n {vdd} 22020.5n {vdd} 22020.6n 0 22395.5n 0 22395.6n {vdd} 22520.5n {vdd} 
+ 22520.6n 0 23395.5n 0 23395.6n {vdd} 23520.5n {vdd} 23520.6n 0 23895.5n 0 23895.6n {vdd} 
+ 24020.5n {vdd} 24020.6n 0 24395.5n 0 24395.6n {vdd} 24520.5n {vdd} 24520.6n 0 24895.5n 0 
+ 24895.6n {vdd} 25020.5n {vdd} 25020.6n 0 25895.5n 0 25895.6n {vdd} 26020.5n {vdd} 26020.6n 0 
+ 26395.5n 0 26395.6n {vdd} 26520.5n {vdd} 26520.6n 0 27895.5n 0 27895.6n {vdd} 28020.5n {vdd} 
+ 28020.6n 0 28395.5n 0 28395.6n {vdd} 28520.5n {vdd} 28520.6n 0 29395.5n 0 29395.6n {vdd} 
+ 29520.5n {vdd} 29520.6n 0 29895.5n 0 29895.6n {vdd} 30020.5n {vdd} 30020.6n 0 32395.5n 0 
+ 32395.6n {vdd} 32520.5n {vdd} 32520.6n 0 32895.5n 0 32895.6n {vdd})
xdac4 dac4_source 0 0 vccd vccd dac4 sky130_fd_sc_hd__buf_2
vdac3 dac3_source 0 pwl(0 0 1395.5n 0 1395.6n {vdd} 1520.5n {vdd} 1520.6n 0 1895.5n 0 1895.6n {vdd} 
+ 2020.5n {vdd} 2020.6n 0 2395.5n 0 2395.6n {vdd} 2520.5n {vdd} 2520.6n 0 2895.5n 0 2895.6n {vdd} 
+ 3020.5n {vdd} 3020.6n 0 4395.5n 0 4395.6n {vdd} 4520.5n {vdd} 4520.6n 0 5395.5n 0 5395.6n {vdd} 
+ 5520.5n {vdd} 5520.6n 0 6395.5n 0 6395.6n {vdd} 6520.5n {vdd} 6520.6n 0 7395.5n 0 7395.6n {vdd} 
+ 7520.5n {vdd} 7520.6n 0 7895.5n 0 7895.6n {vdd} 8020.5n {vdd} 8020.6n 0 8395.5n 0 8395.6n {vdd} 
+ 8520.5n {vdd} 8520.6n 0 8895.5n 0 8895.6n {vdd} 9020.5n {vdd} 9020.6n 0 10895.5n 0 10895.6n {vdd} 
+ 11020.5n {vdd} 11020.6n 0 12895.5n 0 12895.6n {vdd} 13020.5n {vdd} 13020.6n 0 13395.5n 0 
+ 13395.6n {vdd} 13520.5n {vdd} 13520.6n 0 13895.5n 0 13895.6n {vdd} 14020.5n {vdd} 14020.6n 0 
+ 14895.5n 0 14895.6n {vdd} 15020.5n {vdd} 15020.6n 0 16395.5n 0 16395.6n {vdd} 16520.5n {vdd} 
+ 16520.6n 0 16895.5n 0 16895.6n {vdd} 17020.5n {vdd} 17020.6n 0 19395.5n 0 19395.6n {vdd} 
+ 19520.5n {vdd} 19520.6n 0 19895.5n 0 19895.6n {vdd} 20020.5n {vdd} 20020.6n 0 20895.5n 0 
+ 20895.6n {vdd} 21020.5n {vdd} 21020.6n 0 21895.5n 0 21895.6n {vdd} 22020.5n {vdd} 22020.6n 0 
+ 22895.5n 0 22895.6n {vdd} 23020.5n {vdd} 23020.6n 0 25395.5n 0 25395.6n {vdd} 25520.5n {vdd} 
+ 25520.6n 0 25895.5n 0 25895.6n {vdd} 26020.5n {vdd} 26020.6n 0 26395.5n 0 26395.6n {vdd} 
+ 26520.5n {vdd} 26520.6n 0 27395.5n 0 27395.6n {vdd} 27520.5n {vdd} 27520.6n 0 27895.5n 0 
+ 27895.6n {vdd} 28020.5n {vdd} 28020.6n 0 28395.5n 0 28395.6n {vdd} 28520.5n {vdd} 28520.6n 0 
+ 30395.5n 0 30395.6n {vdd} 30520.5n {vdd} 30520.6n 0 31395.5n 0 31395.6n {vdd} 31520.5n {vdd} 
+ 31520.6n 0 31895.5n 0 31895.6n {vdd} 32020.5n {vdd} 32020.6n 0)
xdac3 dac3_source 0 0 vccd vccd dac3 sky130_fd_sc_hd__buf_2
vdac2 dac2_source 0 pwl(0 0 395.5n 0 395.6n {vdd} 520.5n {vdd} 520.6n 0 895.5n 0 895.6n {vdd} 
+ 1020.5n {vdd} 1020.6n 0 2395.5n 0 2395.6n {vdd} 2520.5n {vdd} 2520.6n 0 3895.5n 0 3895.6n {vdd} 
+ 4020.5n {vdd} 4020.6n 0 4895.5n 0 4895.6n {vdd} 5020.5n {vdd} 5020.6n 0 8895.5n 0 8895.6n {vdd} 
+ 9020.5n {vdd} 9020.6n 0 9895.5n 0 9895.6n {vdd} 10020.5n {vdd} 10020.6n 0 10395.5n 0 
+ 10395.6n {vdd} 10520.5n {vdd} 10520.6n 0 10895.5n 0 10895.6n {vdd} 11020.5n {vdd} 11020.6n 0 
+ 11895.5n 0 11895.6n {vdd} 12020.5n {vdd} 12020.6n 0 12395.5n 0 12395.6n {vdd} 12520.5n {vdd} 
+ 12520.6n 0 14395.5n 0 14395.6n {vdd} 14520.5n {vdd} 14520.6n 0 14895.5n 0 14895.6n {vdd} 
+ 15020.5n {vdd} 15020.6n 0 15395.5n 0 15395.6n {vdd} 15520.5n {vdd} 15520.6n 0 17395.5n 0 
+ 17395.6n {vdd} 17520.5n {vdd} 17520.6n 0 17895.5n 0 17895.6n {vdd} 18020.5n {vdd} 18020.6n 0 
+ 18895.5n 0 18895.6n {vdd} 19020.5n {vdd} 19020.6n 0 19395.5n 0 19395.6n {vdd} 19520.5n {vdd} 
+ 19520.6n 0 20395.5n 0 20395.6n {vdd} 20520.5n {vdd} 20520.6n 0 21395.5n 0 21395.6n {vdd} 
+ 21520.5n {vdd} 21520.6n 0 21895.5n 0 21895.6n {vdd} 22020.5n {vdd} 22020.6n 0 22395.5n 0 
+ 22395.6n {vdd} 22520.5n {vdd} 22520.6n 0 22895.5n 0 22895.6n {vdd} 23020.5n {vdd} 23020.6n 0 
+ 23395.5n 0 23395.6n {vdd} 23520.5n {vdd} 23520.6n 0 23895.5n 0 23895.6n {vdd} 24020.5n {vdd} 
+ 24020.6n 0 24395.5n 0 24395.6n {vdd} 24520.5n {vdd} 24520.6n 0 25395.5n 0 25395.6n {vdd} 
+ 25520.5n {vdd} 25520.6n 0 27395.5n 0 27395.6n {vdd} 27520.5n {vdd} 27520.6n 0 28895.5n 0 
+ 28895.6n {vdd} 29020.5n {vdd} 29020.6n 0 29395.5n 0 29395.6n {vdd} 29520.5n {vdd} 29520.6n 0 
+ 29895.5n 0 29895.6n {vdd} 30020.5n {vdd} 30020.6n 0 31895.5n 0 31895.6n {vdd} 32020.5n {vdd} 
+ 32020.6n 0 32395.5n 0 32395.6n {vdd} 32520.5n {vdd} 32520.6n 0 32895.5n 0 32895.6n {vdd})
xdac2 dac2_source 0 0 vccd vccd dac2 sky130_fd_sc_hd__buf_2
vdac1 dac1_source 0 pwl(0 0 1395.5n 0 1395.6n {vdd} 1520.5n {vdd} 1520.6n 0 3395.5n 0 3395.6n {vdd} 
+ 3520.5n {vdd} 3520.6n 0 3895.5n 0 3895.6n {vdd} 4020.5n {vdd} 4020.6n 0 5895.5n 0 5895.6n {vdd} 
+ 6020.5n {vdd} 6020.6n 0 6395.5n 0 6395.6n {vdd} 6520.5n {vdd} 6520.6n 0 6895.5n 0 6895.6n {vdd} 
+ 7020.5n {vdd} 7020.6n 0 7395.5n 0 7395.6n {vdd} 7520.5n {vdd} 7520.6n 0 8395.5n 0 8395.6n {vdd} 
+ 8520.5n {vdd} 8520.6n 0 8895.5n 0 8895.6n {vdd} 9020.5n {vdd} 9020.6n 0 11395.5n 0 11395.6n {vdd} 
+ 11520.5n {vdd} 11520.6n 0 12395.5n 0 12395.6n {vdd} 12520.5n {vdd} 12520.6n 0 13395.5n 0 
+ 13395.6n {vdd} 13520.5n {vdd} 13520.6n 0 14395.5n 0 14395.6n {vdd} 14520.5n {vdd} 14520.6n 0 
+ 14895.5n 0 14895.6n {vdd} 15020.5n {vdd} 15020.6n 0 15395.5n 0 15395.6n {vdd} 15520.5n {vdd} 
+ 15520.6n 0 16395.5n 0 16395.6n {vdd} 16520.5n {vdd} 16520.6n 0 16895.5n 0 16895.6n {vdd} 
+ 17020.5n {vdd} 17020.6n 0 17895.5n 0 17895.6n {vdd} 18020.5n {vdd} 18020.6n 0 18395.5n 0 
+ 18395.6n {vdd} 18520.5n {vdd} 18520.6n 0 18895.5n 0 18895.6n {vdd} 19020.5n {vdd} 19020.6n 0 
+ 20395.5n 0 20395.6n {vdd} 20520.5n {vdd} 20520.6n 0 20895.5n 0 20895.6n {vdd} 21020.5n {vdd} 
+ 21020.6n 0 21395.5n 0 21395.6n {vdd} 21520.5n {vdd} 21520.6n 0 23895.5n 0 23895.6n {vdd} 
+ 24020.5n {vdd} 24020.6n 0 25395.5n 0 25395.6n {vdd} 25520.5n {vdd} 25520.6n 0 25895.5n 0 
+ 25895.6n {vdd} 26020.5n {vdd} 26020.6n 0 26395.5n 0 26395.6n {vdd} 26520.5n {vdd} 26520.6n 0 
+ 26895.5n 0 26895.6n {vdd} 27020.5n {vdd} 27020.6n 0 27895.5n 0 27895.6n {vdd} 28020.5n {vdd} 
+ 28020.6n 0 28895.5n 0 28895.6n {vdd} 29020.5n {vdd} 29020.6n 0 29895.5n 0 29895.6n {vdd} 
+ 30020.5n {vdd} 30020.6n 0 31895.5n 0 31895.6n {vdd} 32020.5n {vdd} 32020.6n 0)
xdac1 dac1_source 0 0 vccd vccd dac1 sky130_fd_sc_hd__buf_2
vdac0 dac0_source 0 pwl(0 0 2895.5n 0 2895.6n {vdd} 3020.5n {vdd} 3020.6n 0 3395.5n 0 3395.6n {vdd} 
+ 3520.5n {vdd} 3520.6n 0 3895.5n 0 3895.6n {vdd} 4020.5n {vdd} 4020.6n 0 4395.5n 0 4395.6n {vdd} 
+ 4520.5n {vdd} 4520.6n 0 5895.5n 0 5895.6n {vdd} 6020.5n {vdd} 6020.6n 0 7395.5n 0 7395.6n {vdd} 
+ 7520.5n {vdd} 7520.6n 0 8395.5n 0 8395.6n {vdd} 8520.5n {vdd} 8520.6n 0 9895.5n 0 9895.6n {vdd} 
+ 10020.5n {vdd} 10020.6n 0 10395.5n 0 10395.6n {vdd} 10520.5n {vdd} 10520.6n 0 11395.5n 0 
+ 11395.6n {vdd} 11520.5n {vdd} 11520.6n 0 12395.5n 0 12395.6n {vdd} 12520.5n {vdd} 12520.6n 0 
+ 15395.5n 0 15395.6n {vdd} 15520.5n {vdd} 15520.6n 0 15895.5n 0 15895.6n {vdd} 16020.5n {vdd} 
+ 16020.6n 0 16395.5n 0 16395.6n {vdd} 16520.5n {vdd} 16520.6n 0 16895.5n 0 16895.6n {vdd} 
+ 17020.5n {vdd} 17020.6n 0 17395.5n 0 17395.6n {vdd} 17520.5n {vdd} 17520.6n 0 17895.5n 0 
+ 17895.6n {vdd} 18020.5n {vdd} 18020.6n 0 18395.5n 0 18395.6n {vdd} 18520.5n {vdd} 18520.6n 0 
+ 20895.5n 0 20895.6n {vdd} 21020.5n {vdd} 21020.6n 0 21395.5n 0 21395.6n {vdd} 21520.5n {vdd} 
+ 21520.6n 0 22395.5n 0 22395.6n {vdd} 22520.5n {vdd} 22520.6n 0 22895.5n 0 22895.6n {vdd} 
+ 23020.5n {vdd} 23020.6n 0 23895.5n 0 23895.6n {vdd} 24020.5n {vdd} 24020.6n 0 24895.5n 0 
+ 24895.6n {vdd} 25020.5n {vdd} 25020.6n 0 25395.5n 0 25395.6n {vdd} 25520.5n {vdd} 25520.6n 0 
+ 26895.5n 0 26895.6n {vdd} 27020.5n {vdd} 27020.6n 0 27895.5n 0 27895.6n {vdd} 28020.5n {vdd} 
+ 28020.6n 0 28895.5n 0 28895.6n {vdd} 29020.5n {vdd} 29020.6n 0 29395.5n 0 29395.6n {vdd} 
+ 29520.5n {vdd} 29520.6n 0 29895.5n 0 29895.6n {vdd} 30020.5n {vdd} 30020.6n 0 30395.5n 0 
+ 30395.6n {vdd} 30520.5n {vdd} 30520.6n 0 30895.5n 0 30895.6n {vdd} 31020.5n {vdd} 31020.6n 0)
xdac0 dac0_source 0 0 vccd vccd dac0 sky130_fd_sc_hd__buf_2

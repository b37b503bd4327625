* testbench level for the stress measurement tests
vvdda vdda 0 1.8
xdut vin vref clk code9 vdda vccd 0 coiboot

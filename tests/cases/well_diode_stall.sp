kit p-well to deep n-well junction stalls the transient
* The p-well of the drawn sampler (720 um2, 144 um) against its deep n-well at
* vdda, driven from 1 kohm as the body switches drive it. With the kit's
* combined model set this stops at the first edge with "Timestep too small".

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1

vdda vdda 0 1.8
vwell drive 0 pulse(0 1.5 10n 0.3n 0.3n 240n 500n)
rwell drive pwell 1k
xwell pwell vdda sky130_fd_pr__model__parasitic__diode_pw2dn area=720 perim=144

.tran 0.1n 1u
.control
run
meas tran pwell_max max v(pwell)
.endc
.end

coiboot sampling SFDR near Nyquist

.option num_threads=1
* solver as in the converter benches
.option bypass=1 klu
.include spice/coiboot_analog.spice
.include benches/lib/phases_stimulus.spice
.include benches/lib/sfdr_codes.spice

* INPUT
* 15 cycles in 64 frames of 500 ns (468.75 kHz), 0.75 +- 0.74 V from 50 ohm.
vvin vin_source 0 sin(0.75 0.74 468.75k 20.5n)
rvin vin_source vin 50

.save v(xanalog.top) v(xanalog.trk_e)
.tran 1n 33.02u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=8
linearize v(xanalog.top) v(xanalog.trk_e)
wrdata sfdr.txt v(xanalog.top) v(xanalog.trk_e)
.endc
.end

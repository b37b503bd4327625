coiboot model fit: the sampler's tracking lag over a near-Nyquist sine

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vrefp 10
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 1k
xcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm6 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm7 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm8 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm9 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm10 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* INPUT
* -1 dBFS at 468.75 kHz from 50 ohm, the sfdr bench's tone
vin vin_source 0 sin({vref / 2} 0.668 468.75k)
rin vin_source vin 50

* CLOCK AND LOGIC REQUESTS
* Parked for four cycles so the boot capacitor charges, then sample stays
* high and the fingers track for the rest of the run.
vclk clks 0 pulse(0 {vdd} 57.25n 0.5n 0.5n 30.75n 62.5n)
xbclk clks 0 0 vdda vdda clk sky130_fd_sc_hd__buf_4
vsample samples 0 pwl(0 0 245.5n 0 245.6n {vdd})
vpark parks 0 pwl(0 {vdd} 245.5n {vdd} 245.6n 0)
xbsample samples 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2
xbpark parks 0 0 vdda vdda park sky130_fd_sc_hd__buf_2

* PHASES
xphase clk sample park 0 trk_e trk hold drv_en park_d cmp_clk vdda 0 phase_gen
xltrke trk_e 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xlcmp cmp_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xldrv drv_en 0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xlpark park_d 0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1

* SAMPLER, ARRAY AND DRIVERS
xs vin b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd trk hold pwell vdda 0 sampler
* p-well load as in coiboot_analog
xdwell pwell vdda sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
xarray b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd top vcm trk_e vdda 0 cdac
xdrv9 0 drv_en park_d b9 vrefp vdda 0 cdac_driver units=512
xdrv8 0 drv_en park_d b8 vrefp vdda 0 cdac_driver units=256
xdrv7 0 drv_en park_d b7 vrefp vdda 0 cdac_driver units=128
xdrv6 0 drv_en park_d b6 vrefp vdda 0 cdac_driver units=64
xdrv5 0 drv_en park_d b5 vrefp vdda 0 cdac_driver units=32
xdrv4 0 drv_en park_d b4 vrefp vdda 0 cdac_driver units=16
xdrv3 0 drv_en park_d b3 vrefp vdda 0 cdac_driver units=8
xdrv2 0 drv_en park_d b2 vrefp vdda 0 cdac_driver units=4
xdrv1 0 drv_en park_d b1 vrefp vdda 0 cdac_driver units=2
xdrv0 0 drv_en park_d b0 vrefp vdda 0 cdac_driver units=1
xdrvd 0 drv_en park_d bd vrefp vdda 0 cdac_driver units=1

.control
set num_threads=1
save v(vdda) v(vin_source) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bd) v(trk)
tran 0.5n 2700n 0 0.5n

* The charge on top follows the plates in proportion to their units.
let plates = (512 * v(b9) + 256 * v(b8) + 128 * v(b7) + 64 * v(b6) + 32 * v(b5) + 16 * v(b4) + 8 * v(b3) + 4 * v(b2) + 2 * v(b1) + v(b0) + v(bd)) / 1024
let half = v(vdda)[0] / 2
meas tran track_start when v(trk)=half rise=1
echo "track_start = $&track_start"
linearize v(vin_source) plates
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tracking.txt v(vin_source) plates
quit
.endc

.end

Ron ratio of finger 9 over 15 tracking levels

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vrefp 10
vcm vcms 0 {vcm}
rcm vcms top 1k
* vcm decoupling as in coiboot_analog, 10 x 30 x 30 um MIM
xccm0 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm1 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm2 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm3 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm4 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm5 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm6 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm7 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm8 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm9 top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* INPUT
vin vins 0 pwl(0 0.05 1003n 0.05 1008n 0.05 2003n 0.05 2008n 0.15 3003n 0.15 3008n 0.25 4003n 0.25 4008n 0.35 5003n 0.35 5008n 0.45 6003n 0.45 6008n 0.55 7003n 0.55 7008n 0.65 8003n 0.65 8008n 0.75 9003n 0.75 9008n 0.85 10003n 0.85 10008n 0.95 11003n 0.95 11008n 1.05 12003n 1.05 12008n 1.15 13003n 1.15 13008n 1.25 14003n 1.25 14008n 1.35 15003n 1.35 15008n 1.45)
rin vins vin 50

* PHASES
* hold low from 749 to 1002 ns and trk high from 751 to 1000 ns of every microsecond
vhold holds 0 pulse({vdd} 0 749n 0.3n 0.3n 252.7n 1u)
vtrk trks 0 pulse(0 {vdd} 751n 0.3n 0.3n 248.7n 1u)
vdn dns 0 pulse(0 {vdd} 20n 0.3n 0.3n 280n 1u)
vpark parks 0 pulse({vdd} 0 350n 0.3n 0.3n 390n 1u)
xbhold holds 0 0 vdda vdda hold sky130_fd_sc_hd__buf_4
xbtrk trks 0 0 vdda vdda trk sky130_fd_sc_hd__buf_4
xbdn dns 0 0 vdda vdda dn sky130_fd_sc_hd__buf_4
xbpark parks 0 0 vdda vdda park_b sky130_fd_sc_hd__buf_4
* 100 uA into b9 for the last 95 ns of every track
itest 0 b9 pulse(0 100u 900n 0.01n 0.01n 95n 1u)

* SAMPLER
xs vin b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd trk hold pwell vdda 0 sampler
* p-well load as in coiboot_analog. The kit diode_pw2dn stalls the time step, so a MIM of its
* zero-bias capacitance less the extracted well overlap stands in.
xdwell pwell vdda sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15

* ARRAY LOAD
* Each plate carries MIM of its own weight to top; b9 to b7 are split into 128-unit squares.
xcb9_0 top b9 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb9_1 top b9 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb9_2 top b9 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb9_3 top b9 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb8_0 top b8 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb8_1 top b8 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb7_0 top b7 sky130_fd_pr__cap_mim_m3_1 w=18.810 l=18.810
xcb6_0 top b6 sky130_fd_pr__cap_mim_m3_1 w=13.246 l=13.246
xcb5_0 top b5 sky130_fd_pr__cap_mim_m3_1 w=9.311 l=9.311
xcb4_0 top b4 sky130_fd_pr__cap_mim_m3_1 w=6.530 l=6.530
xcb3_0 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.564 l=4.564
xcb2_0 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.174 l=3.174
xcb1_0 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.192 l=2.192
xcb0_0 top b0 sky130_fd_pr__cap_mim_m3_1 w=1.500 l=1.500
xcbd_0 top bd sky130_fd_pr__cap_mim_m3_1 w=1.500 l=1.500

* PLATE FIXTURE
* Bench stand-in for the drivers: each plate is pulled to vssa, then parked at vref, in every hold.
xdn_b9 b9 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpk_b9 b9 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_b8 b8 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk_b8 b8 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_b7 b7 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpk_b7 b7 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_b6 b6 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk_b6 b6 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn_b5 b5 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk_b5 b5 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_b4 b4 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk_b4 b4 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_b3 b3 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk_b3 b3 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_b2 b2 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk_b2 b2 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_b1 b1 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk_b1 b1 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_b0 b0 dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk_b0 b0 park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_bd bd dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk_bd bd park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(b9) v(vin) v(xs.gate) v(vdda)

.control
set num_threads=1
tran 1n 16000n

* RON PER LEVEL
let drop = v(b9) - v(vin)
let vgs = v(xs.gate) - v(vin)
let ron = vector(15)
let m = 1
while m <= 15
  let t_before = 1000n * m + 895n
  let t_after = 1000n * m + 990n
  meas tran before find drop at=$&t_before
  meas tran after find drop at=$&t_after
  let ron[m - 1] = (after - before) / 100u
  let m = m + 1
end
meas tran vgs_lo find vgs at=1895n
meas tran vgs_hi find vgs at=15895n

* RESULTS
let ron_min_ohm = vecmin(ron)
let ron_max_ohm = vecmax(ron)
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
* A level read while the gate still rises gives a negative resistance, and
* then a ratio that means nothing, so none is printed.
if ron_min_ohm > 0
  let ratio = ron_max_ohm / ron_min_ohm
  echo "ratio = $&ratio"
else
  echo "ron: a level reads $&ron_min_ohm ohm, so no ratio"
end
echo "vgs_lo = $&vgs_lo"
echo "vgs_hi = $&vgs_hi"

* LEVELS FOR THE DATASHEET
set ron_plot = $curplot
setplot new
let vin_v = 0.05 + 0.1 * vector(15)
let ron_ohm = {$ron_plot}.ron
setscale vin_v
set wr_singlescale
set wr_vecnames
wrdata ron_levels.txt ron_ohm
.endc

.end

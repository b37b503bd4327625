cmp_noise: comparator input-referred noise, an estimate from .noise

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise of this clocked circuit is an estimate from .noise
* at a linearised integration-phase operating point. With clk held high, two
* noiseless 100 ohm resistors hold the latch outputs near vdda, so the input
* pair, its tail and the latch nfets conduct as they do while the outputs
* discharge, and the latch cannot regenerate. The decision integrates the
* input-referred density for the integration time T, from clk rising to the
* outputs' common mode falling by 0.45 V (about one pfet threshold, where
* regeneration takes over), which is a noise bandwidth of 1/(2 T) read from a
* transient of the same circuit. The estimate leaves out the latch's own noise
* after regeneration starts, which the integration gain divides down, and
* flicker noise below 1 kHz, which moves the offset between conversions.

* SUPPLIES
vdda vdda 0 {vdd}
* every static current returns through vssa, so i(vssa) is the tail current
* at the integration point; the clock buffers return to ground
vssa vssa 0 0

* INPUTS
* inn is the reference array's top plate, as in the converter. Its switch is
* held closed so that the operating point has a path to vcm, and inp follows
* inn through the noise source.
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
vtrk trk_src 0 {vdd}
xbt trk_src 0 0 vdda vdda trk_e sky130_fd_sc_hd__buf_2
xreplica ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom
+ ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom inn vcm trk_e vdda vssa cdac
xrref ref_bottom vssa sky130_fd_pr__res_generic_po w=2 l=1.6
vinp inp inn dc 0 ac 1

* CLOCK
* The operating point for .noise takes the dc value (clk high), the transient
* takes the edge at 5 ns.
vclk clk_src 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
xbc1 clk_src 0 0 vdda vdda clk_buf sky130_fd_sc_hd__buf_1
xbc2 clk_buf 0 0 vdda vdda clk sky130_fd_sc_hd__buf_4
xwclk clk vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* INTEGRATION BIAS
.param rhold=1e12
rholdp vdda xdut.outp {rhold} noisy=0
rholdn vdda xdut.outn {rhold} noisy=0

* COMPARATOR AND NEXT STAGE
xdut inp inn clk out vdda vssa comparator
xwout out vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xload out 0 0 vdda vdda load_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdda) v(clk) v(xdut.outp) v(xdut.outn)

* INTEGRATION TIME
tran 5p 25n
let cm = (v(xdut.outp) + v(xdut.outn)) / 2
let vhalf = v(vdda)[0] / 2
let vcross = v(vdda)[0] - 0.45
meas tran tclk when v(clk)=vhalf rise=1
meas tran tcm when cm=vcross fall=1
let tint = tcm - tclk
let fnb = 1 / (2 * tint)
set fnb = "$&fnb"

* INTEGRATION POINT
* A wrong operating point (latch regenerated, tail off) gives a noise figure
* of some other circuit, so the figure is printed only inside these bounds.
save all
alterparam rhold = 100
reset
op
let out_low = min(v(xdut.outp), v(xdut.outn))
let out_split = abs(v(xdut.outp) - v(xdut.outn)) * 1e3
let tail_ua = i(vssa) * 1e6
let tail_v = v(xdut.tail)
echo "out_low_v = $&out_low"
echo "out_split_mv = $&out_split"
echo "tail_ua = $&tail_ua"
echo "tail_node_v = $&tail_v"
set point = 0
if (out_low > v(vdda) - 0.1) & (out_split < 5) & (tail_ua > 20) & (tail_ua < 2000)
  set point = 1
end

* INTEGRATION NOISE
noise v(xdut.outp, xdut.outn) vinp dec 50 1e3 $fnb
let noise_mv_rms = inoise_total * 1e3
let tint_ns = tran1.tint * 1e9
echo "tint_ns = $&tint_ns"
if $point = 1
  echo "noise_mv_rms = $&noise_mv_rms"
else
  echo "cmp_noise: the integration point is not the comparator's"
end
.endc

.end

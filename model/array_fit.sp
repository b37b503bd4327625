coiboot model fit: bit weights, top plate drift, array capacitance

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* VCM SOURCE AND DECOUPLING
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

* TOP SWITCH PHASE
* Both top switches open at 20 ns through kit buffers, as trk_e does.
vtrk trk_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbt1 trk_src vssa vssa vdda vdda trk_buf sky130_fd_sc_hd__buf_1
xbt2 trk_buf vssa vssa vdda vdda trk_e sky130_fd_sc_hd__buf_2

* BOTTOM PLATES
* Every plate holds mid-scale while the top switch opens, then from 100 ns
* each steps up by 0.5 V in turn, 40 ns apart, b9 first and the dummy last.
* The plates are driven from ideal sources on purpose: a weight is a ratio
* of settled charges, read 40 ns after each step, so the drivers' impedance
* would only slow the step. The drivers are in the tracking fit and dc8.
vb9 b9 0 pwl(0 0.75 100n 0.75 100.2n 1.25)
vb8 b8 0 pwl(0 0.75 140n 0.75 140.2n 1.25)
vb7 b7 0 pwl(0 0.75 180n 0.75 180.2n 1.25)
vb6 b6 0 pwl(0 0.75 220n 0.75 220.2n 1.25)
vb5 b5 0 pwl(0 0.75 260n 0.75 260.2n 1.25)
vb4 b4 0 pwl(0 0.75 300n 0.75 300.2n 1.25)
vb3 b3 0 pwl(0 0.75 340n 0.75 340.2n 1.25)
vb2 b2 0 pwl(0 0.75 380n 0.75 380.2n 1.25)
vb1 b1 0 pwl(0 0.75 420n 0.75 420.2n 1.25)
vb0 b0 0 pwl(0 0.75 460n 0.75 460.2n 1.25)
vbd bd 0 pwl(0 0.75 500n 0.75 500.2n 1.25)

* ARRAY, REFERENCE ARRAY AND COMPARATOR INPUTS
* The comparator stays in reset, so its input pair loads both tops as between
* decisions.
xarray b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd top vcm trk_e vdda vssa cdac
xreplica ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom
+ ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom ref vcm trk_e vdda vssa cdac
xrref ref_bottom vssa sky130_fd_pr__res_generic_po w=2 l=1.6
xcmp top ref vssa out vdda vssa comparator

.control
set num_threads=1
save v(top) v(ref) i(vb9)
tran 0.1n 540n
let diff = v(top) - v(ref)

* DRIFT
meas tran drift_start find diff at=40n
meas tran drift_end find diff at=99n
* V/ns
let top_drift = (drift_end - drift_start) / 59
echo "top_drift = $&top_drift"

* WEIGHTS
* Each step's top plate rise over 0.5 V, read 1 ns before and 38 ns after it.
let index = 0
foreach plate 9 8 7 6 5 4 3 2 1 0 d
  let before = 99n + 40n * index
  let after = 138n + 40n * index
  meas tran step_before find diff at=$&before
  meas tran step_after find diff at=$&after
  let weight = (step_after - step_before) / 0.5
  echo "weight_$plate = $&weight"
  let index = index + 1
end

* ARRAY CAPACITANCE
* The charge that b9 draws for its step is C9 (1 - w9) dV.
meas tran charge9 integ i(vb9) from=99n to=138n
echo "charge9 = $&charge9"
quit
.endc

.end

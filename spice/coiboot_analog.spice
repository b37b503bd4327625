.subckt coiboot_analog vin vref vcm clk sample park cmp_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_out vdda vssa

* SAMPLING SWITCH
xsampler vin b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd trk hold pwell vdda vssa sampler

* P-WELL JUNCTION
* The kit's diode_pw2dn stalls ngspice's time step in transient (the deck in
* tests/cases/well_diode_stall.sp), so the junction of the drawn 20.5 x 18.05 um
* well (370.0 um2, 77.1 um) is carried by a MIM of its zero-bias capacitance,
* about 128 fF at tt less the 44 fF of well overlap that the extraction of the
* drawn sampler already holds. Its bias is checked in the stress bench.
xcwell pwell vdda sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15

* CAPACITOR ARRAY
xcdac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd top vcm trk_e vdda vssa cdac

* BOTTOM-PLATE DRIVERS
xdrv9 dac9 drv_en park_d b9 vref vdda vssa cdac_driver units=512
xdrv8 dac8 drv_en park_d b8 vref vdda vssa cdac_driver units=256
xdrv7 dac7 drv_en park_d b7 vref vdda vssa cdac_driver units=128
xdrv6 dac6 drv_en park_d b6 vref vdda vssa cdac_driver units=64
xdrv5 dac5 drv_en park_d b5 vref vdda vssa cdac_driver units=32
xdrv4 dac4 drv_en park_d b4 vref vdda vssa cdac_driver units=16
xdrv3 dac3 drv_en park_d b3 vref vdda vssa cdac_driver units=8
xdrv2 dac2 drv_en park_d b2 vref vdda vssa cdac_driver units=4
xdrv1 dac1 drv_en park_d b1 vref vdda vssa cdac_driver units=2
xdrv0 dac0 drv_en park_d b0 vref vdda vssa cdac_driver units=1
xdrvd vssa drv_en park_d bd vref vdda vssa cdac_driver units=1

* COMPARATOR REFERENCE
* A second array with its bottom plates at vssa gives inn the top plate's own
* switch charge, leakage and kickback load, so they cancel in the comparison.
* Its bottoms return through 38 to 46 ohm of poly over the corners, because the
* share of the opening charge left on a top plate depends on the path behind its
* bottoms, and the array's own sit behind the fingers and the source. Grounded,
* they left top 0.19 to 0.93 mV off cmp_ref, against at most 0.13 mV now. The
* poly slows the recovery of vcm after a track starts by about 0.06 ns.
xreplica ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom
+ ref_bottom ref_bottom ref_bottom ref_bottom ref_bottom cmp_ref vcm trk_e vdda vssa cdac
xrref ref_bottom vssa sky130_fd_pr__res_generic_po w=2 l=1.6

* COMPARATOR
xcmp top cmp_ref cmp_clk cmp_out vdda vssa comparator

* PHASES
xphase clk sample park cmp_en trk_e trk hold drv_en park_d cmp_clk vdda vssa phase_gen

* VCM DECOUPLING
* Ten 30 x 30 um plates give 16.08 pF at the low capacitance corner (1.78 fF/um2),
* just over the 16 pF floor. Each plate more slows the recovery of vcm from
* the charge that the array dumps into it as tracking starts.
xcvcm1 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm2 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm3 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm4 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm5 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm6 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm7 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm8 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm9 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm10 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ESTIMATED WIRE LOADS
* Metal 2 and 3 at about 0.1 fF/um over field, for the routes expected
* around the array; no floor plan is drawn yet.
* The array's top and bottom plates carry their own in the cdac schematic.
cw_vcm vcm vssa 10f
cw_vin vin vssa 30f
cw_clk cmp_clk vssa 10f
cw_trke trk_e vssa 10f
cw_drven drv_en vssa 30f
cw_parkd park_d vssa 30f
* about 100 um from the logic's cells to phase_gen
cw_clk_in clk vssa 10f
cw_sample sample vssa 10f
cw_park park vssa 10f
cw_cmp_en cmp_en vssa 10f

.ends coiboot_analog

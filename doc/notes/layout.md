# Sampler layout notes

The sampler is drawn by `layout/sampler.tcl` with the kit's Magic device generators. Every transistor is a single-finger generator cell, so the 20 um and 10 um fingers of b9 and b8 are four and two 5 um devices side by side, which netgen merges. Devices sit in rows. Each row has its source and drain channel below it and its gate channel above it, with one horizontal m2 track a net, and every net that leaves a channel climbs a vertical m3 spine in a column beside the deep n-well. The boot capacitor lies to the right of the spines, with cbot on the rightmost spine and ctop brought over on m4. The small capacitors sit under it, over bare substrate.

From the bottom up, the rows are the fingers and the boost, return and discharge devices in the switched p-well, the ctop n-well devices, the substrate pull-downs and the vdda n-well pull-ups. The ctop row sits just above the deep n-well, so that the two halves of the kicked latch stay close.

## Failures met

- **capm.11 (Magic only).** The first cut put the cbot spine 0.6 um from the boot capacitor's bottom plate. The spine is joined to the lower plate only, so Magic counts it as unrelated metal3 for the upper cap and wants 1.34 um from that cap's top plate. KLayout's deck passed it. The plates now start 1.4 um from the spine.
- **m3.6, minimum m3 area.** A spine with a single via (trk, used in one channel only) came out 0.4 um long. Every spine now runs 0.5 um past its last vias, which also leaves room for its label off the vias.
- **LU.3, p-diffusion to n-tap under 15 um.** The vdda row has twelve tracks in its source and drain channel, which put the top of its tallest devices more than 15 um from the rail's taps. Every row now has a tap column at each end.
- **Slow gate ramp on the extracted netlist.** With the first floorplan and the first schematic the ron bench gave a ratio of -0.59 at ss_cold (vgs_hi 0.78 V, and a negative ron_min because the gate was still rising between the two sampling instants). The gate carried 35 fF of wiring on top of the 10 fF Cwire estimate. The schematic alone gave vgs_hi 1.37 V, and 0.50 V with Cwire grown by about 35 fF, so the weak ramp device made the turn-on depend directly on that load. The gate spine was moved next to the well with an empty slot on each side, which brought the gate wiring to 22.6 fF and the ratio to 1.10. The later schematic ramps faster and gives 1.06.
- **Gate not discharged before hold on the extracted netlist.** With the kicked-latch discharge, the sampler bench at tt gives gate_over_vin_at_hold_lo_v of about 1.4 V on the extracted cell, against 0.0004 V on the schematic. The gate is discharged 2 to 3 ns after hold rises. Grounded capacitors of the extracted size on pgate (25 fF) and pgq (14 fF) reproduce the failure on the schematic, while any one net alone does not. The latch halves sit in two wells that must be 4.5 um apart, so these loads cannot be drawn much smaller. Moving the ctop row next to the deep n-well and the kick capacitor onto bare substrate only brought pgate from 30 to 25 fF. This remains open in the schematic.

## Extraction traps

- The GDS has no p-well layer. Magic rebuilds the p-well from diffusion and taps grown by 0.13 um, closing gaps under 0.84 um, so inside the deep n-well a device far from a tap would get a floating body of its own. Every row in the switched well keeps its diffusion within 0.7 um of its neighbours and of a tap column, and the tap columns run into the well rail, so the whole well is one node.
- Magic extracts the p-well to deep n-well overlap as 120 aF/um2 between pwell and vdda (about 42 fF for the drawn well). The well diode's stand-in in the level above comes on top of that.
- The inner edge of the n-well ring lies 1.03 um inside the deep n-well. The p-well that the level above models as the diode to the deep n-well is the rectangle inside that edge.
- A label placed on a via is moved to the via layer by Magic, and that layer is no label layer in the GDS. Labels sit on the spines 0.4 um past their last via.

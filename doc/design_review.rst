Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan. Each of them worked concrete cases through it at the worst corner and reported the faults they could show. A second reading of the plan and the specification added the park-and-track case at the end of the table. The table keeps each failing case, its severity, the fix that was taken and the run that covers it. A later review of the first cut added cases Q1 to Q9, and a review of the drawn sampler and the open rows cases Q10 to Q18. Q10 to Q15, the sampler's overstress, boost and park, are still open. Results are from the runs that the README names, with the sampler extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - R1
     - A conversion ends on code 0, so every bottom plate sits at vssa. The next track ties the p-well to vin = 1.5 V under drains at 0 V and forward-biases them by up to 1.5 V. Leaving the top switch open while the bottoms move instead throws top to 2.25 V or -0.65 V.
     - serious
     - After bit 0 the top switch closes first, then every bottom plate, the dummy's too, is parked at vref. Tracking then starts with drv_en, hold and trk in that order. vcm carries 16 pF or more. Reset and en = 0 hold the parked state.
     - ``stress`` rows stress_forward_bias, stress_top_low, stress_top_high and stress_top_vcm, vin 0, 1.5, 1.5, 0, 0.05, 1.45 V after codes 0 and 1023. Forward bias is still over 0.25 V inside the sampler (see R2).
   * - R2
     - ff_hot, vin 1.5 V: the boosted node reaches 3.3 to 3.4 V. An nfet with its gate there and its body at vssa sees 3.4 V gate to bulk, and a cascode with its gate at vdda sees vin + Vth drain to source.
     - serious
     - Every nfet with gate or drain on the boosted node or the boot capacitor's top plate sits in the switched p-well. The boosted gate discharges to the boot capacitor's bottom plate, not to ground.
     - ``stress`` row stress_pairs, all six terminal pairs of every sampler device. The gate is now discharged before hold (Q1), and the latch's 1.97 vdda at trk falling is gone, but sub-ns overshoots of the latch and window nodes leave 1.19 vdda at ss_cold, and the row is pending.
   * - R3
     - ss_cold, vcm 0.8 V: a plain nfet_01v8 top switch is near weak inversion, so top does not settle to vcm and the sampled charge depends on the last code.
     - serious
     - An nfet_01v8_lvt (36 um) in parallel with a pfet (10 um), about 430 ohm at ss_cold, with a half-width dummy. The reference array on the comparator's other input carries the same switch.
     - ``cdac`` row top_switch_tau (1.62 ns at ss_cold), ``top_leak`` row top_switch_leak (0.102 mV at worst), ``tracking`` row tracking_top (0.630 mV at ss_cold against vcm at its source, pending, out of reach). The switch was redesigned for Q4 and Q5.
   * - R4
     - Tracking in s = 0 to 4 and sampling at the start of s = 5 left about 20 ns for the largest trial and no cycle to park.
     - serious
     - Track in s = 0 to 3, sample entering s = 4 with the MSB trial set, compare bits 9 to 0 in the low halves of s = 5 to 14, park and output in s = 15.
     - ``ramp`` (convert_typical, 0.700 LSB at tt), ``dc8`` (convert_corners, dc_accuracy) and ``cdac`` row msb_trial_settle (11.0 ns at ss_cold).
   * - R5
     - Sizing the boot capacitor from the follower part Cp alone lets the ground part Cg pull the gate-source voltage down as vin rises, which raises the Ron ratio at the top of the range.
     - serious
     - Cb of at least 9 (Cp + Cg) and 30 Cg, at most 1.2 pF. Two 17 x 17 um MIM plates, about 1.16 pF.
     - ``ron`` (ron_ratio 1.055 at ss_cold, extracted) and ``sampler`` rows sampler_boost_low, sampler_boost_high and sampler_boost_flat (0.863 vdda and 3.4 % at ff_hot on the extracted sampler, pending).
   * - R6
     - The sampler had no pwell port, so the well diode in the level above could not attach to it.
     - not serious
     - A pwell port on the sampler.
     - The port is labelled in the drawn sampler and netgen matches it. The kit's diode model cannot be simulated here, so a MIM of its zero-bias capacitance stands in (pending row well_diode).
   * - R7
     - A model seeded with capacitor mismatch alone reports a better SNDR than silicon, because offset clips the end codes at -0.1 dBFS.
     - not serious
     - The model measures at -1 dBFS, and its seeds draw both unit-capacitor mismatch and comparator offset.
     - ``model`` rows model_sndr and model_agreement, all corners. Met: 58.69 dB at ff_hot, worst of the nominal case and ten seeds, each drawing unit-capacitor mismatch from 200 kit MIMs and an offset from 40 kit comparators. The worst seed is 0.45 dB below the nominal case at ff_hot.
   * - R8
     - 64 samples at 1 MS/s are 64 us of transient, 6 to 40 minutes a corner.
     - not serious
     - 500 ns frames that keep the product's 250 ns of tracking, 64 coherent samples at 468.75 kHz.
     - ``sfdr``, about 7 CPU minutes a corner. doc/sfdr_reltol.md: 73.09 dB at reltol 1e-5 against 72.94 dB at 1e-4, at tt.
   * - R9
     - A lagging MSB driver was said to dip top to -0.7 V. The MSB plate holds vin while the others fall, so the dip is to vcm - vin/2, at least 0.05 V.
     - minor
     - The constraint was dropped.
     - ``stress`` row stress_top_low.
   * - R10
     - tt, vin 0.05 V, code 34: with 2 pF on vcm, parking moves top and vcm to about 1.9 V and tracking pulls them to about -0.3 V.
     - serious
     - 16 pF or more on vcm at every corner, ten 30 x 30 um MIM plates (16.08 pF at the low capacitance corner).
     - ``stress`` rows stress_top_low and stress_top_high, met at every corner (0.158 V and 0.086 V of headroom at worst), and stress_top_vcm (0.280 V at ss_cold). ``tracking`` row tracking_top, missed (0.630 mV at ss_cold against vcm at its source, pending, out of reach).
   * - R11
     - tt, 0.65 V, no mismatch: kickback and the top switch's charge divide unequally between the floating top plate and the decoupled vcm, an offset of 0.5 to 1.5 LSB.
     - serious
     - A reference array with its own top switch drives the comparator's other input, so both inputs see the same switch charge, leakage and kickback load. The comparator also returns its input pair's channel charge with clocked dummies.
     - ``cmp_offset`` row cmp_offset_systematic (0.085 mV at worst) and ``dc8`` (dc_accuracy, 1.167 LSB at ff_hot), all corners.
   * - P1
     - ss_cold, vin 0, code 0: at s = 15 the top switch closes and every bottom plate steps from 0 to 1.5 V. The first instant is a resistive divider between an 890 ohm top switch and drivers of about 560 ohm in parallel, which throws top to about 1.72 V on a 1.6 V supply. At s = 0 the fingers pull the bottoms from vref to 0 V and a linear switch would leave top near -0.5 V.
     - serious
     - The park device in each driver is a separate pfet of L 0.5 um, so the plates park in about 33 ns at tt rather than in one driver time constant, and the top switch has a pfet half that conducts as top rises above vcm. The sampler's fingers turn on through a weak pfet that ramps the boosted gate over about 10 ns.
     - ``cdac`` row park_bump and ``stress`` rows stress_top_low, stress_top_high and stress_top_vcm, all corners. Closed by the redesign of Q4: 0.281 V at ss_cold.
   * - Q1
     - ss_cold, vin 1.45 V: the discharge device's gate reaches only vdda while its source sits at vin, so the boosted gate stays up into hold. hold then grounds the bottom plate and the p-well under it (1.86 vdda across a finger), and the fingers stay on into the first trial (sfdr 10.5 dB).
     - serious
     - A latch floating on the boot capacitor switches the ramp pfet off and the discharge nfet on as trk falls, with a full vdda of drive at every vin. A return switch holds the bottom plate at vin until hold, so the gate's charge ends on vin. The latch's gates are driven from the boot capacitor's bottom plate, its kick is 11 x 11 um for the extracted wiring on its node and the low MIM corner, and the bottom plate is grounded through a W 4 device so the fingers are off before drv_en.
     - ``sampler`` rows sampler_discharge_low, sampler_discharge_high and sampler_fingers_off, ``stress`` and ``sfdr``, all corners, on the extracted sampler. Discharge met at every corner (gate within 0.026 V of vin as hold rises), the fingers off 0.751 ns before drv_en at ff_hot, and sfdr met (70.67 dB at ss_cold). The latch's junctions are forward biased by up to 0.48 V for under 1 ns (stress_forward_bias, open and listed).
   * - Q2
     - The stress bench judged sampler devices only. The comparator's clocked input dummies see vdda minus top from gate to source, and the p-well against vdda had a probe that no row judged.
     - serious
     - The stress bench walks coiboot_analog and every leaf in it (2454 devices) and judges each switched p-well against its deep n-well.
     - ``stress`` rows stress_pairs and stress_forward_bias. Open: 1.19 vdda at ss_cold and 0.48 V at ff_hot, from sub-ns overshoots in the sampler latch and, for the pairs, plain-inverter bumps in every block (pending, attempts recorded). phase_gen's and the drivers' stack nodes were mended.
   * - Q3
     - The kit's diode_pw2dn stops the transient at 11 ns with "Timestep too small", so the well junction has a MIM stand-in.
     - tool
     - The smallest deck that shows it is kept in tests/cases/well_diode_stall.sp, and a tcltest case fails once the kit's diode runs. The stand-in takes the drawn well's area and perimeter.
     - ``make test`` (well_diode-1.1), pending row well_diode.
   * - Q4
     - ss_cold, code 0 parked with the top switch closed: vcm rises to about 0.95 V, and the top switch (body at vssa) goes from 0.4 to 17 kohm, so top rose 0.605 V over vcm.
     - serious
     - The top switch's nfet sits in its own p-well, tied to vcm while closed and grounded while open. Two earlier attempts (a poly resistor in the park path, a larger switch with its body at vssa) are in the design notes.
     - ``cdac`` row park_bump and ``stress`` row stress_top_vcm. Met: 0.281 V and 0.280 V at ss_cold.
   * - Q5
     - ff, 1.6 V, 110 C, top near 1.5 V: the pfet half with 0.1 V of gate margin leaked 2.55 mV over 750 ns.
     - serious
     - The pfet half is L 0.2 and the nfet half L 0.25. The leakage bench holds top near 0.085 V and near 1.52 V.
     - ``top_leak`` row top_switch_leak, at 1.6 and 1.98 V at every corner. Met: 0.102 mV at worst (ff_hot, 1.98 V).
   * - Q6
     - The corners do not hold the worst case for settling (ss at 1.6 V and 110 C) or non-overlap (ff at 1.98 V and -20 C).
     - not serious
     - Each block's shortest bench runs at the crossings by ``make crossings``, recorded in doc/crossings.md.
     - doc/crossings.md. The top switch, park, leakage, comparator and phases meet their rows at every crossing; the sampler's boost at vin 1.45 V and its change over vin, and finger 9's time constant at ss, 1.6 V, 110 C, do not (pending row crossings_sampler).
   * - Q7
     - The cdac, cmp_noise, phases and sfdr benches did not load their block as coiboot_analog does.
     - serious
     - The cdac bench has the converter's ten vcm plates, the reference array and the comparator. cmp_noise takes inn from the reference array, phases loads cmp_clk with the comparator, every comparator output carries a kit buf_2, and the sfdr stand-in parks for one cycle after a code that follows the sample.
     - ``cdac``, ``cmp_noise``, ``phases`` and ``sfdr``.
   * - Q8
     - The power bench printed the power of a parked converter when the logic did not run, cmp_speed never checked its overdrive, cmp_noise never checked its operating point, and measurements inside ``.control`` blocks had no known-answer case.
     - serious
     - The power run fails without eight valid pulses, cmp_speed fails unless the overdrive is 0.7 mV within 2 % in both signs, and cmp_noise prints no figure off its integration point. tests/measures.test runs the phases, power, cdac, Ron, top_leak and sampler control blocks on small passive circuits. That case found the phases bench reading a negative separation as a positive one.
     - ``make test`` (measures, cmp_speed, sfdr).
   * - Q9
     - Grounding the sampler's body gives a Ron ratio of 1.14 to 1.22, inside the limit, so a fault built on it would not be caught.
     - not serious
     - The planted fault types the boot capacitor's plate side 1.73 um for 17.3 um, in the schematic and the layout alike.
     - ``[[fault]]`` on spec:ron_ratio in signoff/coiboot.toml. Caught in the whole run of the previous change (ron_ratio 144 at tt). The patch was made again for the current layout script.
   * - Q10
     - Stress bench, ff_hot, vin 1.5 V, track start: cbot rises 1.5 V in about 4 ns and pgate, tied to kick by Ckick and lifted only by MNpgdn, lags it by up to 0.48 V, so the p-well sits more than 0.25 V over pgate for 3.4 ns and MPpgup carries 2.30 V for 2.2 ns. At hold (ss_cold) pgate goes 0.456 V over ctop for 0.77 ns.
     - serious
     - Open: pgate must follow both plates in both transitions.
     - ``stress`` rows stress_pairs and stress_forward_bias, pending.
   * - Q11
     - ss_cold, trk rising: win falls to -0.30 V through its layout coupling to win_b and kick. In each gap at vin 1.5 V on_g sits 0.35 V over vdda for 4.1 ns, with about 0.1 V of drive on its pull-down.
     - not serious
     - Open: shields between those nets in the layout, and a pull-down for on_g with real drive.
     - ``stress`` rows, pending.
   * - Q12
     - ff_hot, hold: ret_p floats (MPret2 cannot pull it below its threshold, MPret1 is off), and after vin steps to 0 it sits at -0.13 to -0.25 V for about 1 us, 2.23 V from its well.
     - serious
     - Open: every sampler node driven or tied in every phase.
     - ``stress`` rows, pending.
   * - Q13
     - The stress figures divide by vdda and print no instant or duration, so a 30 ps Miller bump and a 4 ns excursion read alike, and pending called nanosecond events sub-ns.
     - serious
     - Open: the bench is to print the worst pair's and junction's device, terminals, instant and time above the bound, and the worst pair in volts. Pending now gives the events found by this review.
     - ``stress``, pending.
   * - Q14
     - The boot capacitor's ceiling, 600 um2, sat below its own charge-sharing floor for the drawn boosted node's 170 fF of load, so sampler_boost_high could not be met.
     - serious
     - Open: the ceiling is now 1000 um2 in the architecture.
     - ``sampler`` rows sampler_boost_high and sampler_boost_flat, pending.
   * - Q15
     - Parking at vref swings the plates by up to 1.45 V at track start after a full-scale step, and tracking_top misses at ss_cold.
     - not serious
     - Open: parking at midscale, judged on tracking_top and stress_forward_bias.
     - ``tracking`` row tracking_top, pending.
   * - Q16
     - A clean-clone CI run took 42 to 55 minutes and 253 to 327 CPU-minutes on 8 cores, and with six other simulations on the machine sfdr, ramp, dc8 and power passed their time limits. The eight DC inputs ran on the transistors twice a corner, and the ramp's segments and the model's decks ran beside signoff's own jobs.
     - serious
     - One MIM instance a plate, the codes straight from the logic's bridge, device bypass and KLU in the converter decks, comparator trials with steps of up to 0.1 ns between edges. The eight DC inputs run once a corner, in the model bench, whose transistor run the locked rows read. A bench runs no more decks at once than nproc gives it, one under signoff, and CI runs the configurations one after the other.
     - The wall and CPU time that ``.ci/run`` prints (23 minutes and 97 CPU-minutes on a clean clone of a9c3433), and the run costs in the design notes.
   * - Q17
     - No mismatch, eight DC inputs: the converter read -0.125, +0.125 and -0.625 LSB on average at tt, ss_cold and ff_hot, because the reference array, with its bottoms grounded outright, kept a different share of the top switches' charge (top minus cmp_ref +0.24, -0.19 and +0.92 mV).
     - serious
     - The reference array's bottoms return to vssa through 40 ohm of res_generic_po, as the main array's sit behind the fingers and the source. It costs tracking_top 4 uV at ss_cold.
     - ``model`` rows converter_offset (mean error within 0.25 LSB) and dc_accuracy: mean 0.000 LSB and worst 0.367 LSB at tt, ss_cold and ff_hot, every code the ideal one (clean-clone CI run of a9c3433).
   * - Q18
     - On sixteen DC levels that no bench uses, the model read one code high on six of them at tt, because its array deck gave both tops the same pedestal.
     - not serious
     - A deck on coiboot_analog reads the pedestal between the two tops as the converter samples, and the model meets the transistors without its noise draws.
     - ``model`` rows model_agreement and model_bias (mean difference within 0.25 LSB): 0 LSB and 0.000 LSB at every corner (clean-clone CI run of a9c3433).

Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan. Each of them worked concrete cases through it at the worst corner and reported the faults they could show. A second reading of the plan and the specification added the park-and-track case at the end of the table. The table keeps each failing case, its severity, the fix that was taken and the run that covers it. Results are from the whole ``signoff run signoff/coiboot.toml`` that the README's table names, on the schematic.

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
     - ``stress`` row stress_pairs, all six terminal pairs of every sampler device. Not met: the gate is not discharged before hold at high vin (1.86 vdda across a finger at ss_cold). The cause and the next fix are in the design notes, and the row is pending.
   * - R3
     - ss_cold, vcm 0.8 V: a plain nfet_01v8 top switch is near weak inversion, so top does not settle to vcm and the sampled charge depends on the last code.
     - serious
     - An nfet_01v8_lvt (36 um) in parallel with a pfet (10 um), about 430 ohm at ss_cold, with a half-width dummy. The reference array on the comparator's other input carries the same switch.
     - ``cdac`` rows top_switch_tau (2.65 ns at ss_cold) and top_switch_leak (0.346 mV at ff_hot), ``tracking`` row tracking_top (0.147 mV at ss_cold).
   * - R4
     - Tracking in s = 0 to 4 and sampling at the start of s = 5 left about 20 ns for the largest trial and no cycle to park.
     - serious
     - Track in s = 0 to 3, sample entering s = 4 with the MSB trial set, compare bits 9 to 0 in the low halves of s = 5 to 14, park and output in s = 15.
     - ``ramp`` (convert_typical, 0.749 LSB at tt), ``dc8`` (convert_corners, dc_accuracy) and ``cdac`` row msb_trial_settle (11.0 ns at ss_cold).
   * - R5
     - Sizing the boot capacitor from the follower part Cp alone lets the ground part Cg pull the gate-source voltage down as vin rises, which raises the Ron ratio at the top of the range.
     - serious
     - Cb of at least 9 (Cp + Cg) and 30 Cg, at most 1.2 pF. Two 17 x 17 um MIM plates, about 1.16 pF.
     - ``ron`` (ron_ratio 1.034 at ss_cold) and ``sampler`` rows sampler_boost_low, sampler_boost_high and sampler_boost_flat (0.900 vdda and 1.9 % at ff_hot).
   * - R6
     - The sampler had no pwell port, so the well diode in the level above could not attach to it.
     - not serious
     - A pwell port on the sampler.
     - The port is in the sampler and in coiboot_analog. The kit's diode model cannot be simulated here, so a MIM of its zero-bias capacitance stands in (pending row well_diode). LVS waits for the drawn sampler.
   * - R7
     - A model seeded with capacitor mismatch alone reports a better SNDR than silicon, because offset clips the end codes at -0.1 dBFS.
     - not serious
     - The model measures at -1 dBFS, and its seeds draw both unit-capacitor mismatch and comparator offset.
     - Not built yet (pending row model).
   * - R8
     - 64 samples at 1 MS/s are 64 us of transient, 6 to 40 minutes a corner.
     - not serious
     - 500 ns frames that keep the product's 250 ns of tracking, 64 coherent samples at 468.75 kHz.
     - ``sfdr``, about 7 CPU minutes a corner. The recorded run at reltol 1e-5 is not made yet (pending row sfdr_reltol).
   * - R9
     - A lagging MSB driver was said to dip top to -0.7 V. The MSB plate holds vin while the others fall, so the dip is to vcm - vin/2, at least 0.05 V.
     - minor
     - The constraint was dropped.
     - ``stress`` row stress_top_low.
   * - R10
     - tt, vin 0.05 V, code 34: with 2 pF on vcm, parking moves top and vcm to about 1.9 V and tracking pulls them to about -0.3 V.
     - serious
     - 16 pF or more on vcm at every corner, eleven 30 x 30 um MIM plates (16.2 pF at the low capacitance corner).
     - ``stress`` rows stress_top_low and stress_top_high, met at every corner (0.165 V and 0.101 V of headroom at worst), and stress_top_vcm, open (see P1). ``tracking`` row tracking_top, met (0.147 mV at ss_cold).
   * - R11
     - tt, 0.65 V, no mismatch: kickback and the top switch's charge divide unequally between the floating top plate and the decoupled vcm, an offset of 0.5 to 1.5 LSB.
     - serious
     - A reference array with its own top switch drives the comparator's other input, so both inputs see the same switch charge, leakage and kickback load. The comparator also returns its input pair's channel charge with clocked dummies.
     - ``cmp_offset`` row cmp_offset_systematic (0.085 mV at worst) and ``dc8`` (dc_accuracy, 1.167 LSB at ff_hot), all corners.
   * - P1
     - ss_cold, vin 0, code 0: at s = 15 the top switch closes and every bottom plate steps from 0 to 1.5 V. The first instant is a resistive divider between an 890 ohm top switch and drivers of about 560 ohm in parallel, which throws top to about 1.72 V on a 1.6 V supply. At s = 0 the fingers pull the bottoms from vref to 0 V and a linear switch would leave top near -0.5 V.
     - serious
     - The park device in each driver is a separate pfet of L 0.5 um, so the plates park in about 33 ns at tt rather than in one driver time constant, and the top switch has a pfet half that conducts as top rises above vcm. The sampler's fingers turn on through a weak pfet that ramps the boosted gate over about 10 ns.
     - ``cdac`` row park_bump and ``stress`` rows stress_top_low, stress_top_high and stress_top_vcm, all corners. Still open and listed: top reaches 0.605 V over vcm while parking at ss_cold, and 0.51 V at ff_hot in the stress bench. A wider switch with a current-limited park met the bound at ss_cold but leaked too much at ff_hot (design notes).

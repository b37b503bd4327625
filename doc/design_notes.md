# Design notes

Each note is a design failure met while building the converter, with its cause and the fix that was taken. Figures come from `signoff sim signoff/coiboot.toml BENCH --corner CORNER`, on the schematic up to the section on the drawn sampler and on the extracted sampler after it, unless a note names another run. The first part covers the first cut, and later sections the second cut, in which the sampler's discharge and the top switch were redesigned and the sampler was drawn.

## Sampler

- **Boost never finished at high vin.** The gate of the weak ramp pfet was only released by a device on the boosted gate, which stalls while the boot capacitor's bottom plate follows the gate (gate-source voltage -0.31 V at vin 1.45 V). A pull-down on trk now releases it as tracking starts.
- **Bottom plate of the boot capacitor moved 0.36 V at track start**, and the floating gate of the ramp pfet rose to 2.2 V (0.4 V forward bias on its pull-up). That node is now released as tracking starts, and a 6 x 6 um pfet capacitor holds the bottom plate.
- **p-well led the bottom plate by 0.18 V**, because a body tie to vin has no body effect of its own. The body tie now goes to the boot capacitor's bottom plate, so the p-well can never lead it.
- **Overstress in the first charge path.** An enable pfet gated by the inverted hold saw 2.3 V from gate to drain as hold began. That path was removed, and one long pfet from vdda charges the boot capacitor.
- **Boosted gate not discharged before hold at high vin (mended in the second cut).** When trk falls, the discharge device's gate reaches only vdda while its source sits at vin, so at vin 1.5 V it barely conducts. hold then grounds the bottom plate and the p-well under a boosted gate, which puts 1.76 vdda across a finger's gate and bulk at tt and 1.86 vdda at ss_cold. The fingers also stay on into the first trial, so at ss_cold the drivers fight the input through them and the sfdr bench reads 10.4 dB. The fix needed a discharge gate drive referred to the boot capacitor (section "Sampler, second cut").
- **Capacitive kick on the discharge gate (tried, not kept).** A 60 fF MIM from a local pulse, high from trk falling to hold rising, lifted the discharge device's gate by about 0.8 vdda above the bottom plate, and the boosted gate fell to the bottom plate within 1 ns at every vin. Two faults came with it. The gate's charge flowed into the floating bottom plate and lifted it by 0.43 V, with the boot capacitor's top plate to 3.5 V at tt. When the pulse ended at hold, the kicked node fell below the bottom plate, which left 2.3 V from the top plate to it. The sampler was returned to its first cut. A working version has to return the gate's charge to vin rather than to the bottom plate, and keep the kicked node referred to the plates as hold begins.

## Capacitor array and drivers

- **Driver width parameter lost.** xschem wrote no parameter on the driver's own `.subckt` line, so ngspice stopped with "0 formal but 1 actual params". The symbol's format now carries `@units=512` ahead of the symbol name.
- **Park too slow at tt.** With the park device at L 1 um and W of 40 nm a unit, parking took 71 ns against a 62.5 ns cycle. It is now L 0.5 um and 50 nm a unit (33 ns at tt).
- **Top plate over the supply while parking at ss_cold.** With an nfet-only top switch the lvt device saturates and top rose to 2.04 V, 1.2 V over vcm. A pfet half now conducts as top becomes its source, which brings the peak to 1.49 V (0.61 V over vcm), still over the 0.4 V bound. The second cut mends it (section "Capacitor array, second cut").
- **Wider top switch and a current-limited park (tried, not kept).** Doubling the top switch (lvt 72 um, pfet 20 um) and giving the park device L 1 um and 55 nm a unit brought the ss_cold park bump to 0.34 V. The array then parked in 92 ns at ss_cold, longer than its cycle, the switch's leakage at ff_hot rose to 0.50 mV over a conversion, and dc8 at ff_hot missed with 2.23 LSB. With the faster trk_e edge that the larger gate needed, the converter also read 0.5 LSB low at tt, so the ramp missed with 1.14 LSB. The park bump has to be met with less park current at the slow corner, or with a boosted top switch gate, not with a larger switch.

## Comparator

- **Latch loading set the offset.** A NAND latch straight on the StrongARM outputs loaded them unequally with its stored state (4.3 mV systematic offset at ss_cold). Isolation inverters now sit on both outputs, followed by a NOR latch.
- **Kickback shared unequally.** The input pair's channel charge divides differently between the 5.6 pF floating top plate and the decoupled vcm, which gave 1.0, 1.4 and 2.4 mV of offset at ss_cold, tt and ff_hot. A clk-driven dummy device on each input returns that charge. At 3.5 um it leaves -0.18, -0.23 and -0.26 mV.
- **Noise.** Without integration capacitors the estimate was 1.2 mV rms at tt. 6 x 6 um MIM capacitors on the integration nodes set the integration time. At 8 x 8 um the preset decision failed at ss_cold, so the offset search went wrong without an error. The bench now rejects any trial that does not start from its preset state.

## Phase generator

- **Delay cell inverted.** The first delay cell had three inversions, so every delayed phase was inverted and the reset state was wrong. It now has two.
- **Unequal delay edges.** The cell's nfet edge was faster than its pfet edge (1.3 ns against 2.2 ns at tt), which would have left less than 1 ns of non-overlap at ff_hot. The nfet is now 2 um long.

### Overshoot and stack nodes

The stress bench found phase_gen's inner nodes past the rails. Figures are from `signoff sim signoff/coiboot.toml stress --corner CORNER` (phase_gen's own lines of the stress log) and `signoff sim signoff/coiboot.toml phases --corner CORNER`, and the causes from copies of those decks with the inner nodes written out.

- **Floating stack nodes.** An inner node of a series stack that is left floating at a rail is kicked past it when a neighbouring gate switches off. The clk pfet of the comparator clock gate sat at vdda over the cmp_en_b pfet, so each rising clk edge lifted the node between them (0.28 V of forward bias at ss_cold). The park gate's inner node was left at vdda as park rose (0.22 V), the top switch stack's under sample (0.18 V), and the nfet stacks of trk and hold went below ground in the same way. Each stack is now ordered so that every inner node is tied to its output or a rail at each of its edges, the power-up edge included. The park gate is a NOR, an inverter and a NAND, and the comparator clock gate is a pass pfet on cmp_en, which changes only while clk is high.
- **Kit buffer overshoot.** The kit's buf_2 and buf_4 in coiboot drove nearly bare gates, and their output stage's own gate overlap kicked clk, sample, park and cmp_en 0.15 to 0.2 V past the rails at ss_cold. A 5 x 5 um MIM on each input inside phase_gen first slowed the edges, a load that belonged to the buffering. phase_gen's clock now comes through a buf_1 of its own (xclk_a), sample, park and cmp_en through buf_1, and each route carries 10 fF in coiboot_analog. A hand deck of phase_gen behind the kit cells reads at most 0.046 V past a rail at ss_cold. A cell change alone did not do it: buf_1, buf_4, clkbuf_2, the delay cells and inverter pairs left 0.14 to 0.33 V, because the kick comes from the dead zone of the output stage and not from the edge rate. dlygate4sd3_1 does not simulate at ss (a model parameter error on its long pfet).
- **trk_b removed.** The sampler no longer used trk_b, which carried a 3 x 3 um MIM against its inverter's own coupling. The port, its two inverters and the MIM are gone from phase_gen, and the port and its spine from the drawn sampler.
- **Slow delay nodes (open).** The four delay cells' long devices couple their gate swing into the delay node through their channel, which undershoots by about 0.1 V at ss_cold and 0.18 V at ff_hot (pair 1.06 to 1.09 vdda). Current-starved cells with minimum switching devices were not tried.

phase_gen's worst junction went from 0.28 to 0.10 V at ss_cold (0.18 V at ff_hot) and its worst pair from 1.175 to 1.064 vdda at ss_cold. The least phase separation is 1.48 ns at ff_hot. Most of phase_gen's pairs (130 of 143 at ss_cold) stay 20 to 100 mV over vdda, the Miller bumps of plain inverters at these edges.

## Converter

- **Top switch charge shifted every code.** The top switch leaves 2.4, 8.1 and 3.1 mV on the floating top plate when it opens (tt, ss_cold, ff_hot), which would have moved every code by up to 5.5 LSB. A second array with its bottom plates grounded and its own top switch now drives the comparator's other input, so both inputs carry the same charge, leakage and kickback load. dc8 then reads 0.70, 0.37 and 1.17 LSB worst error.
- **Input read at the wrong node.** The conversion measurement first read vin at the sampler's own input, interpolated on a 1 ns grid across the sampling edge, whose kick on that node is about 1.2 mV. It now reads the source ahead of the 50 ohm resistor, so the kick counts as the converter's error.
- **Tracking read inside the sampling edge.** Reading top minus vcm at the 50 % point of trk_e gave 2.8 to 6.5 mV, which is the edge's feedthrough and not settling. The tracking bench reads 1 ns ahead of the edge, and the fixed offset of the edge is carried by dc8.

- **Well diode stalls the simulator.** The kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` stops ngspice's transient with "timestep too small" at about 11 ns in a plain test of one diode fed from 1 kohm, at any area from 200 to 720 um2. The p-well junction of the 720 um2 well is carried by a 12.5 x 12.5 um MIM of its zero-bias capacitance (about 320 fF), and the stress bench checks the p-well against vdda for forward bias.
- **Logic not found in the stress bench.** The stress bench writes its own deck, and gave d_cosim the compiled logic by its absolute path. ngspice lowers the case of the whole deck, so in a clone under a folder with capitals Icarus could not open the file. ngspice then stalled at tt, and at the other corners it ran on without the logic and printed figures for a converter that never moved. The compiled logic is now linked into the run folder under a lower-case name, and the runner fails on Icarus's "Unable to open input file".

## Sampler, second cut

These notes record the failures met while the boosted gate was given a discharge referred to the boot capacitor. Figures come from `signoff sim signoff/coiboot.toml sampler --corner CORNER` on the schematic unless a note names another bench.

### Discharge before hold

The switch is now held by a small latch that floats on the boot capacitor. Its output pgate drives both the ramp pfet and the discharge nfet, so the ramp is off whenever the discharge is on. A 6 x 6 um MIM from a local inverter of trk (kick) lifts pgate as trk falls, and the latch completes the step to the top plate. MNdis then pulls the gate to cbot with vdda of drive at every vin. A return switch (MNret and MPret1, MPret2), on only between trk falling and hold rising, holds cbot at vin meanwhile, so the gate's charge ends on vin. The gap signal comes from a set-reset window (win) that trk sets and hold clears.

- **Gate drive from vdda.** The first cut drove the discharge device to vdda, which leaves about 0.15 V of drive at vin 1.45 V and 1.6 V. pgate is now switched to the top plate, so the drive is vdda at every vin.
- **Kicked node that did not follow the plates.** With only a capacitor on pgate, pgate stayed up when hold grounded cbot, 2.7 V above cbot and 0.8 V above the top plate at tt. A latch now ties pgate to a plate at every instant, and the kick only has to flip it.
- **Keeper against the kick.** A keeper strong enough to follow the plates at hold (about 2 V/ns) also pulled pgate back up before a kick at track start could flip the latch. The latch now has a second node (pgq), and MNon lifts it as trk rises while the plates still sit at 0 V. MPpgup then turns off, whatever its size.
- **Cbot lifted before the track.** When the return switch was gated by hold alone, it also lifted cbot to vin between hold falling and trk rising. pgate then lagged the plates and was later kicked below the p-well. The switch is now on only in the gap.
- **Boot capacitor lost to leakage at ff_hot.** Plain pfets across the latch (vdda from source to drain while tracking) drained 160 nA from the top plate at 110 C, and the boost fell to 0.875 vdda at vin 1.45 V. MPpgup and MPpgq are now pfet_01v8_hvt, and the boot plates grew to 17.3 um, which gives 0.906.
- **Latch powered up switched on.** The first DC point at ss_cold left the latch in its tracking state during reset, with the gate at the top plate in hold. MPinit pulls pgate to vdda while hold is high, so every hold ends with the switch off.
- **Gate route capacitor.** The 10 fF estimate for the gate route went to vssa, which puts vin + vdda across that capacitor while tracking. It now goes to the p-well, under which the route runs.

### Open

The stress bench (`signoff sim signoff/coiboot.toml stress --corner CORNER`) still sees transient overstress in the latch, each for under 1 ns. The worst sampler pairs at ss_cold are listed below.

- At trk falling, MNon's gate (trk) falls while pgq is still at the top plate (3.07 V, 1.92 vdda). A gate signal that falls after pgq, such as a delayed copy of trk held by a small MIM, removes it.
- At hold rising, MPinit's gate (hold_n) falls before the top plate does (2.75 V from gate to well). A delayed copy of hold_n does the same there.
- At hold rising, the p-well falls before the plates, so the latch nfets in it see pgate over the grounded well (1.73 V). Those nfets (MNdis, MNpgdn, MNpgq, MNon) can go into a second p-well tied to cbot.

A trial of all three at tt brought the worst sampler pair to 1.12 vdda but left the boost at 0.89 vdda and cbot 0.2 V below ground at track start, and was not kept. The sampler's worst junction in the stress bench is 0.21 to 0.24 V (finger 7, p-well over b7 as the drivers take the plates), inside the bound but close to it.

### Transient overstress attempts

Each attempt was judged on the sampler devices only (the `pair xsampler.*` and `junction xsampler.*` lines of the stress log). The converter's stress bench was run with `signoff sim signoff/coiboot.toml stress --corner ss_cold`, and the sampler bench with `signoff sim signoff/coiboot.toml sampler --corner CORNER`, both on the schematic sampler. The drawn cell does not hold the new devices yet, so the sampler's layout entry was left out of the configuration for these runs.

#### Attempt 1: delayed gates and a second p-well

MNon took a delayed copy of trk, MPinit a delayed copy of hold_n, and MNdis, MNpgdn, MNpgq and MNon moved into a second p-well tied to cbot. At tt the worst sampler pair fell to 1.12 vdda, but the boost fell to 0.89 vdda and the track-start flip became unreliable, with cbot 0.2 V below ground. It was reverted.

#### Attempt 2: gates that never fall below cbot

A gate driven from the low side can fall only as far as the floating plates allow, so the two gates that caused the largest pairs are now driven by inverters whose nfet returns to cbot instead of vssa:

- MNon's gate is on_g, the inverse of kick. MPong lifts it to vdda as trk rises, and MNong pulls it to cbot as trk falls, so on_g stays within the boot voltage of pgq while pgq falls.
- MPinit's gate is init_g, the inverse of hold_l. MNinitg pulls it to cbot, so it follows cbot down as hold grounds the plates, and MPinit keeps pulling pgate toward vdda while ctop falls.
- MNtie's gate moved from the boosted gate to ctop, so the tie between the p-well and cbot is on in every phase with the boot voltage as drive. MNground now returns to cbot instead of vssa. The p-well follows cbot down at hold and can no longer lead it.

on_g rises one stage after kick. With the original MPong (0.42 um) and keeper (MPpgup, hvt 3 um) the kick lost to the keeper at ss_cold, the latch hung half flipped for about 2 ns, cbot went 0.15 V below ground and the boost fell to 0.92 vdda. MPong is 2 um, MPpgup is 1 um, and MPinit is 2 um, because MPinit now helps pgate follow ctop down at hold. MNong and MNinitg sit in the switched p-well, because at vin 1.5 V they cannot conduct as their gates rise and their drains are lifted by gate overlap by up to 0.25 V over vdda.

| Corner | Boost low / high (vdda) | Boost change | Gate over vin at hold, low / high (V) | Fingers off margin (ns) | Finger 9 tau (ns) | Worst sampler pair (vdda) | Worst junction (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.936 / 0.928 | 0.009 | 0.000 / -0.078 | 0.58 | 0.204 | 1.09 (MPpgup, ctop to pgate) | 0.22 |
| ss_cold | 0.946 / 0.938 | 0.009 | 0.000 / -0.057 | 1.39 | 0.251 | 1.08 (gap) | 0.23 |
| ff_hot | 0.926 / 0.916 | 0.011 | 0.002 / -0.079 | 0.29 | 0.208 | 1.09 (ret_p) | 0.23 |

The table is from the sampler bench with the 8 x 8 um kick capacitor described below. The kick capacitor was enlarged to 10 x 10 um for the extracted wiring on pgate while this attempt ran. With the weaker keeper, that kick drives pgate below cbot on the schematic (1.13 vdda across MPpgup and 0.35 V of forward bias from the p-well to pgate at ff_hot), so the kick is 8 x 8 um here. Even that is too large without wiring (the tt and ff_hot pairs above), while the 6 x 6 um kick left only logic pairs (1.05, 1.08 and 1.09 vdda at tt, ss_cold and ff_hot). With 25 fF added from pgate to the p-well as a wiring estimate, the 8 x 8 um kick still flips the latch at ss_cold (boost 0.946 vdda). The kick must be set again on the extracted view once the new devices are drawn.

In the stress bench at ss_cold, the drawn sampler as committed gives 1.97 vdda (MNon, trk to pgq), and its window logic reaches 1.17 vdda (win against vdda, with 0.27 V of forward bias from vssa to win). With this attempt on the schematic and the 6 x 6 um kick, the worst sampler pair was 1.08 vdda and the worst sampler junction 0.21 V (finger 7, p-well over b7). With the 8 x 8 um kick, the worst sampler pair is 1.08 vdda (win against vdda) and the worst sampler junction 0.22 V (pgate over ctop in MPpgup). The bench as a whole still gives 1.18 vdda and 0.28 V, both from outside the sampler.

The pairs still over vdda are overshoots of 0.05 to 0.13 V beyond the rails on small nodes as their inputs switch (win, win_b, gap, hold_l, init_g, on_g), the same kind as the phase_gen pairs, and a dip of the floating nodes below ground as the kick flips the latch at track start.

#### Attempt 3: swapped series pfets in the window gates

To lower the logic overshoots left by attempt 2, the two series pfets of each window gate (win, win_b, gap) were swapped, so that the output node is no longer driven by the gate that switches first. In the sampler bench at ss_cold the worst pair rose from 1.08 to 1.12 vdda, because the inner stack nodes (winb_s, win_s) then take the coupling. It was not kept and was not run at the other corners or in the stress bench.

#### Attempt 4: attempt 2 drawn

Attempt 2 was drawn and the latch was set again on the extracted cell. MNong and MNinitg sit in the switched p-well, MPong and MPinitg in the vdda n-well. Two changes were needed on the extracted cell:

- **Kick.** With the 8 x 8 um kick the extracted latch did not flip in the gap at ss_cold (gate 1.15 V over vin when hold rises). A 10 x 10 um kick met every corner, but at the crossing of ss, 1.6 V, -20 C with the MIM at its low corner the gate was still 0.41 V over vin when hold rose (`make crossings`). The kick is 11 x 11 um, which brings that crossing to 0.02 V and adds about 0.05 V to the worst junctions below.
- **Bottom plate ground.** MNground now grounds the p-well through cbot, so MNbotgnd carries the p-well's charge too. At W 1 the gate reached 0.1 V 0.5 ns after drv_en rose at ff_hot. MNbotgnd is W 4, which gives the fingers 0.77 to 1.57 ns of margin.

The faster fall of cbot brings two junctions past the bound. The p-well lags cbot by up to 0.34 V, and pgate, held at ctop only by the weak keeper, lags ctop by up to 0.42 V at ss_cold. Three kinds of change were tried against it, each with the device sizes edited in the extracted netlist of the sampler bench (10 x 10 um kick, MPramp at L 2 um) and read with the bench's own junction list:

| Attempt | Worst sampler junction, ss_cold / tt / ff_hot (V) | Cost |
|---|---|---|
| as drawn, MNbotgnd W 4 | 0.42 / 0.33 / 0.28 | none |
| slower cbot: MNbotgnd W 2, MPinit W 1 | 0.40 / 0.30 / 0.28 | fingers-off margin down to 0.37 ns at ff_hot |
| p-well grounded instead of cbot, W 2 | 0.40 / 0.31 / 0.25 | fingers-off margin down to 0.22 ns at ff_hot |
| stronger keeper: MPpgup W 2, MNbotgnd W 2 | 0.36 / 0.30 / 0.28 | boost 1.3 % lower |
| stronger keeper: MPpgup W 3 | 0.36 / 0.30 / 0.31 | boost 3 % lower |
| keeper as a plain pfet, MPinit W 4 or W 0.42 | 0.41 to 0.52 at ss_cold | none |
| kick 8 x 8 um | | gap flip lost at ss_cold |

None brought every junction under 0.25 V at every corner. The figures below are from `signoff sim signoff/coiboot.toml sampler --corner CORNER` on the extracted cell, and from `signoff sim signoff/coiboot.toml stress --corner CORNER` for the whole converter.

| Corner | Boost low / high (vdda) | Boost change | Fingers off margin (ns) | Worst sampler pair (vdda) | Worst sampler junction (V) |
|---|---|---|---|---|---|
| tt | 0.914 / 0.890 | 0.026 | 0.88 | 1.18 (MPpgup, ctop to pgate) | 0.44 (pgate under the p-well) |
| ss_cold | 0.925 / 0.901 | 0.026 | 1.45 | 1.19 (MPwin2, win below vssa) | 0.46 (pgate over ctop) |
| ff_hot | 0.902 / 0.877 | 0.028 | 0.75 | 1.16 (MPpgup, ctop to pgate) | 0.48 (pgate under the p-well) |

The table is for the cell as committed, with the 11 x 11 um kick, MPramp at L 1 um (Tracking settling) and the fingers narrowed as described under the boost below.

In the stress bench at ss_cold the worst pair of the whole converter fell from 1.97 to 1.19 vdda (the window node win, 0.3 V below ground), and the worst junction rose from 0.28 to 0.46 V (pgate over ctop), 0.48 V at ff_hot (pgate under the p-well). The latch's overstress at trk falling is gone.

### On the extracted cell

- **Latch too slow on the extracted cell.** With the 6 x 6 um kick, the sampler bench on the extracted cell at tt read 1.37 and 1.25 V of gate over vin when hold rises (0.0004 and -0.085 V on the schematic), because pgate and pgq carry 25 and 14 fF of wiring. A 10 x 10 um kick brings them to -0.002 and -0.049 V at tt, with the fingers off 0.006 ns after drv_en rises. A 13 x 13 um kick made that -0.225 ns and was not kept.
- **Boost lower on the extracted cell (open).** The gate's 24 fF of wiring and the latch's load take the boosted gate-source voltage at vin 1.45 V to 0.881 vdda at tt, 0.896 at ss_cold and 0.863 at ff_hot, under the 0.9 budget, with the boot capacitor at its 600 um2 ceiling. The Ron ratio on the extracted cell is 1.036, 1.055 and 1.027 all the same.
- **Boost against wiring to fixed nodes.** The boost falls with vin because the boosted node's capacitance to fixed nodes is charged by vin + Vb and the rest by Vb alone. From the two levels at ff_hot that capacitance is about 53 fF on the extracted cell, against the budget's Cb / 30 (about 37 fF at the low MIM corner). The largest part was the ctop n-well (112 um2 at 120 aF/um2 to the substrate, 13 fF), then the ctop spine beside the vdda spine (5 fF) and the fingers' gate overlap on the vin side. The ctop row is now compact (its n-well covers the devices only, 43 um2), its channel runs over the gap to the deep n-well, ctop enters the boot capacitor just above its own track, and the vdda spine keeps an empty slot from ctop. That took ctop to the substrate from 19.7 to 11.0 fF and ctop to vdda from 5.0 to 2.1 fF. The boost moved by less than 0.005 vdda, because attempt 4 added the same again in latch devices and wiring. At ff_hot with the MIM at its low corner, Cb is about 1.07 pF, and 0.9 vdda at vin 1.45 V needs at most about 125 fF of effective load, against about 175 fF now. The schematic alone gives 0.916 vdda there. We see no way to the budget without a larger boot capacitor or narrower fingers, and the fingers are held by the 0.3 ns time constant.

#### Boost attempts

The boost at vin 1.45 V (sampler_boost_high) was attempted three times, on the extracted cell where the layout existed. Figures are from `signoff sim signoff/coiboot.toml sampler --corner CORNER`.

1. Boot plates grown to the 600 um2 ceiling (17.3 um each) and hvt pfets on the boot capacitor's top plate against leakage. On the schematic this gave 0.906 vdda at ff_hot, and the extracted cell then read 0.863.
2. The compact ctop row, the short ctop entry and the empty slot beside vdda, together with attempt 4 of the overstress work. The fixed-node load fell by about 12 fF, and the latch's new devices took most of it back (ff_hot 0.868).
3. Fingers 9 to 4 narrowed by 15 % (finger 9 from 20 to 17 um). The finger 9 time constant at ss_cold rose from 0.234 to 0.267 ns, under its 0.3 ns budget. The boost rose to 0.875 at ff_hot, 0.889 at tt and 0.900 at ss_cold. This was kept, since it also brings the boost at vin 0.05 V to 0.901 at ff_hot and its change over vin under 3 % at every corner.

The boost at vin 1.45 V stays under 0.9 vdda at tt and ff_hot. The Ron ratio, which is what the boost is for, is 1.023 to 1.044 on the extracted cell (`signoff run signoff/sampler.toml`). The narrower fingers cost the time constant at the crossing of ss, 1.6 V and 110 C, 0.337 ns against 0.296 ns before (`make crossings`), outside the budget's ss_cold corner.

## Capacitor array, second cut

The top switch is an nfet_01v8_lvt (W 60, L 0.25) in its own p-well inside a deep n-well at vdda, in parallel with a pfet_01v8 (W 80, L 0.2), and has no dummy. The well is tied to vcm while the switch is closed and grounded while it is open. Three local inverters open the pfet first, then the nfet, then the well ground. The drivers are unchanged. Each note below is a failure met while mending the park bump, the switch's leakage and the SFDR, with its cause, the fix or the reason it was dropped, and the run that gave its figures.

Hand decks are DC sweeps of single switch devices, the cdac bench's first 150 ns (park of code 0 with the switch closed, vcm fed from 1 kohm and 11 plates, reference array on vcm and trk_e) and the dc8 deck's first conversion, run with `ngspice -b` under the kit's combined models at the corner named. The block figures come from `signoff sim signoff/coiboot.toml cdac --corner CORNER`. The leakage figures come from benches/top_leak.sp, run as `signoff sim CONFIG top_leak --corner CORNER --at vdd=1.6,1.98` with a copy of the configuration that lists that bench.

### Park bump

- **The top switch has no drive at ss_cold once vcm rises.** Parking code 0 pushes 8.4 pC into vcm, which rises to about 0.95 V. With its body at vssa, the lvt nfet then has 0.6 V of gate drive against a threshold raised by 0.95 V of source-body bias: a DC sweep at ss_cold gives 0.4 kohm at vcm 0.8 V but 17 kohm at 0.95 V (W 36, L 0.25, 20 mV across). The pfet half is as weak there (26 kohm at W 10, L 0.15). Top stayed 0.2 to 0.5 V above vcm for 40 ns, so the plates could not finish parking either (85 ns at ss_cold in the first cut).
- **Park current set by a poly resistor (tried, not kept).** A res_high_po in series with each park pfet, scaled so that the array saw about 1 kohm in all, brought the bump at ss_cold to 0.32 V with the larger switch of the next note. The plates then reached 10 mV of vref only 112 ns after park_d, because while top and vcm recover through 1 kohm the plates keep drawing current, and the resistor drops 35 to 65 mV through the second half of the cycle. A resistor limits the peak, but it also holds the plates away from vref in the tail.
- **Stronger switch, body at vssa (tried, not kept).** An nfet W 72, L 0.25 and a pfet W 80, L 0.2, with the drivers' own park current, gave 0.38 V and parked in 68 ns at ss_cold. Both halves are still weak for vcm between 0.9 and 1.0 V, so the margin was 20 mV and the park missed its cycle.
- **Switch well tied to vcm (kept).** With the nfet's body at vcm while closed, the same DC sweep gives 0.14 kohm at vcm 0.8 V and 0.72 kohm at 0.95 V (W 36). With the sizes above, a half-width dummy (W 30, L 0.25) and the drivers unchanged, the cdac bench read the figures in the table. The switch without its dummy reads the same to within 0.1 ns and 1 mV (table under SFDR). The well is grounded through a separate nfet once the switch is open, so the off state and its leakage are those of a switch with its body at vssa.

| Corner | park_top_vcm_max_v | park_done_ns | top_tau_ns | msb_settle_ns |
|---|---|---|---|---|
| tt | 0.038 | 23.2 | 1.43 | 5.92 |
| ss_cold | 0.280 | 43.1 | 2.16 | 11.05 |
| ff_hot | 0.032 | 15.2 | 1.09 | 6.59 |
| ss, 1.6 V, 110 C | 0.166 | 28.8 | 2.87 | 17.46 |
| ff, 1.6 V, 110 C | 0.108 | 13.1 | 1.38 | 8.47 |

The crossings are `--corner ss_cold --at temp=110` and `--corner ff_hot --at vdd=1.6`. The first cut read 0.605 V, 85 ns and 2.65 ns at ss_cold in the same bench before it gained the reference array, the comparator and the eleventh vcm plate.

### Top switch leakage

- **pfet half at 1.6 V.** At ff, 1.6 V, 110 C with top at 1.5 V the pfet_01v8 at L 0.15 has 0.1 V of gate margin and leaks 11 nA per 10 um. L 0.2 leaks 0.09 nA per 40 um at top 1.52 V, and L 0.25 leaks 4 pA, in a DC sweep. L 0.2 was taken because at ss_cold, vcm 0.9 V and 0.35 V across, L 0.25 sinks 42 % less park current. A pfet_01v8_hvt at L 0.15 leaks as little as L 0.25 and sinks 22 % less than L 0.2 there.
- **nfet half with top at 0.085 V.** The lvt nfet's threshold rises as L falls towards 0.15, so at L 0.25 it leaks 0.23 nA per 36 um at ff_hot against 2.3 nA at L 0.15, while it conducts a little more at ss_cold.
- The top_leak bench holds one array near 0.1 V and another near 1.5 V for 750 ns. The first cut reads 0.366 and 2.70 mV in that deck at ff, 1.6 V, 110 C. The switch with its dummy read:

| Corner | vdd | top_leak_low_mv | top_leak_high_mv |
|---|---|---|---|
| tt | 1.6 | 0.0054 | 0.0011 |
| tt | 1.98 | 0.0019 | 0.0004 |
| ss_cold | 1.6 | 0.0076 | 0.0010 |
| ss_cold | 1.98 | 0.0057 | 0.0003 |
| ff_hot | 1.6 | 0.0271 | 0.0407 |
| ff_hot | 1.98 | 0.0463 | 0.0251 |

### Converter offset

- **dc8 at ff_hot missed with the first version of the new switch.** With both halves driven straight from trk_e and its inverter, as before, `signoff sim signoff/coiboot.toml dc8 --corner ff_hot` read 2.37 LSB, every code 1.0 to 1.2 LSB lower than the first cut, which reads 1.17 LSB in the same working tree. In a hand deck of the first conversion, top stood 2.27 mV above the reference array's top just before the fingers opened, against 0.64 mV with the first cut. The pfet, now ten times its old gate area, opened last, and trk_e fell in about 0.5 ns under twice its old load. The charge that the last device to open leaves on top divides differently in the two arrays, because this array's bottoms reach vin through the fingers and 50 ohm while the reference array's bottoms are grounded.
- **Fix.** The pfet now opens one inverter ahead of the nfet, so its charge returns to vcm through the nfet, and the nfet's gate falls in about 0.1 ns through a 12 um pull-down. The same hand deck then reads 0.69 mV. With 2 um it read 1.14 mV, with 6 um 0.84 mV, and with 0.5 um at L 0.5 4.98 mV. dc8 then reads 1.23 LSB at ff_hot and 0.70 LSB at tt, the figure that the design notes record for the first cut at tt.

- **The reference array kept a different share of the opening charge (mended).** The converter still read -0.125, +0.125 and -0.625 LSB on average over the eight DC inputs at tt, ss_cold and ff_hot (worst 0.633, 0.633 and 1.167 LSB). Probes of top minus cmp_ref (a copy of the model's eight-input deck with top, cmp_ref, vcm and the phases saved, run through `signoff sim` at each corner) showed that the whole offset is set within 1 ns of the two top switches opening: +0.24, -0.19 and +0.92 mV, equal to the offset fitted over the trials to within 0.01 mV. The fingers, the p-well, the drivers and the leakage at 110 C add at most 0.02 mV later in the conversion, and the comparator's threshold as loaded stays within 0.1 mV. The main array's bottoms reach ground through the fingers and the 50 ohm source while the channel still conducts, the reference array's were grounded outright, so the two tops kept different shares of the switch charge. The reference array's bottoms now return to vssa through a res_generic_po of w 2 and l 1.6 (41, 46 and 38 ohm at tt, ss_cold and ff_hot), a value taken from a sweep of the resistor in hand decks of the first conversion's opening at vin 0.65 V, in which the three corners land within 0.02 mV of each other. Top then sits 0.09 to 0.13 mV under cmp_ref at every corner and input, and the model bench's transistor run reads every one of the eight codes as an ideal quantizer would (mean 0.000 LSB, worst 0.367 LSB) at all three corners.
- **Cost of the resistor.** It slows the recovery of vcm after a track starts by about 0.06 ns, which costs tracking_top 4 uV at ss_cold (0.627 to 0.631 mV, `signoff sim signoff/coiboot.toml tracking --corner ss_cold`). A wider top switch (lvt W 66 or 72) gained 0.4 uV back and was not kept. A bypass across the resistor while sample is high removed the cost with an ideal switch, but sample leads trk_e by only 0.24 to 0.32 ns, so a transistor bypass was still on as the switches opened and put the offset back to 0.61 mV at ff_hot. 20 ohm halves the tracking cost but spreads the offset from -0.16 to +0.13 mV over the corners (the same hand decks).
- **The resistor is written out in every bench that loads a reference array.** cdac, top_leak, cmp_speed, cmp_noise and the array fit each carry the xreplica line and its res_generic_po beside it, as coiboot_analog does, because the stress walk reads coiboot_analog's own instances and takes no subcircuit of the project's between them and the leaves. A change of the resistor must be made in all of them.

### Stress at ss_cold

- `signoff sim signoff/coiboot.toml stress --corner ss_cold` reads top_vcm_closed_v 0.406 V (0.60 V with the first cut), but at 22.3 ns, when the top switch first closes after power-up and top starts from its operating point 0.40 V below vcm. The same deck with one more measure from 100 ns reads 0.279 V, at 1.16 us, the park after the first conversion.
- No junction of either array is forward biased by more than 0.10 V, and the switch well's junctions by no more than 0.04 V.

### Driver overshoot

The stress bench found the drivers' inner nodes and the held plates past the rails. Causes were read from a copy of the ss_cold stress deck with every driver's inner nodes written out, and from a hand deck that steps bits 9, 8 and 7 at ss_cold. Figures are from `signoff sim signoff/coiboot.toml stress --corner CORNER` and `signoff sim signoff/coiboot.toml cdac --corner CORNER`.

- **Floating stack nodes.** The three-pfet pull-up of the down node and the up and park stacks left inner nodes floating at a rail, and the rail-side device's gate charge kicked them past it when it turned off (down_stack1 0.21 V over vdda when drv_en fell with park_d still high). The gates are rebuilt without series stacks: the in and park pull-downs of up_b return to en_b, and down is pulled up through a park pfet fed from a local copy of en, then the in pfet, with the node between them clamped by park and en_b.
- **Input edge on down.** Each rising in edge coupled into down, 0.2 V over vdda in the small drivers, whose only load on down was a 0.42 um pull-down. The in pfet is at minimum width and the pull-down at least 1 um.
- **Held plates below ground.** When bit 9 is rejected, b9 falls faster than b8 rises, because the pull-up pfet has only about 1.5 V of drive at ss_cold, so top overshoots and every held plate dips by its own RC times top's slope (b7 to -0.215 V). Making both output devices stronger in proportion left the dip as it was (-0.229 V), so it is the array's coupling. The pull-up is now 40 nm a unit with a 1 um minimum, which balances the two edges and brings b7 to about -0.09 V.
- **Long-channel current limiters (tried, not kept).** Limiting both edges gave b7 -0.098 V, but the small node beside each limiter showed 12 V spikes in the simulator at each en edge.

The drivers' worst pair at ss_cold went from 1.135 to 1.109 vdda and their worst junction from 0.215 to 0.164 V. What is left over vdda are the dac lines from the kit buf_2 (-0.17 to +0.13 V), drv_en and park_d overshoot from phase_gen, and up_b where the pull-up is at its 1 um minimum. msb_trial_settle at ss_cold went from 11.0 to 12.2 ns.

### Tracking settling

When tracking starts, the fingers take the bottom plates from vref, where they were parked, to vin. The array's charge then flows into vcm through the closed top switch. After the step from 1.45 to 0.05 V at ss_cold, vcm falls by about 0.26 V and recovers through the 1 kohm source with one time constant, 35.6 ns with ten plates, read from top minus the vcm source at 150, 100, 50 and 1 ns before the sampling instant (a copy of the tracking deck with four more measures). The reference array samples the same vcm node, so the comparator sees the residue as common mode, but tracking_top reads top against the source.

We made three attempts, each read with `signoff sim signoff/coiboot.toml tracking --corner ss_cold`:

| Change | tracking_top at ss_cold (mV) |
|---|---|
| none (eleven plates, MPramp L 2 um) | 1.31 |
| ten vcm plates | 1.02 |
| MPramp L 1 um | 0.84 |
| ten vcm plates and MPramp L 1 um | 0.642 |

The last is kept. It reads 0.127 mV at tt and 0.025 mV at ff_hot. With the phase generator and drivers of the same change, the bench reads 0.630, 0.126 and 0.024 mV. park_bump (0.282 V) and stress_top_vcm (0.280 V) at ss_cold barely move, and stress_forward_bias goes from 0.4245 to 0.4319 V at the latch's pgate junction in the ctop well.

- Ten 30 x 30 um plates give 16.08 pF at the low capacitance corner in a one-plate AC deck at ff, 110 C, so nine would fall under the 16 pF floor.
- The 250 ns track is 7.0 time constants, and the residue is the bump's peak decayed by 6.0 of them. Meeting 0.37 mV needs 6.6, which at ss_cold means eight plates (about 0.34 mV by the measured decay, 12.9 pF at the low corner) or plates that arrive about 20 ns earlier than they do with MPramp at L 1 um.
- Halving MPramp's length gained about 16 ns of settling. A further step has not been tried, because top then moves faster than the top switch (2.15 ns at ss_cold) follows, and stress_top_vcm and the forward bias on pgate grow.

### Costs

- The first trial takes top to 1.502 V at tt, against 1.518 V in the first cut's bench, which had a smaller comparator stand-in and a smaller switch. The decision at top = vcm does not depend on that attenuation, but its dependence on the level does set the SFDR (see below).
- The opening step on top is -3.6, 0.9 and -8.0 mV at tt, ss_cold and ff_hot without the dummy (2.5 to 3.8 mV with it, 2.3 to 8.1 mV in the first cut). The reference array carries the same switch and well, so the step is common to both comparator inputs.
- trk_e now drives only the first inverter, about 8 fF per array against 33 fF before, read as the charge drawn by a 0 to 1.8 V step at tt. The top switch opens about two inverter delays after trk_e falls.

### SFDR

The sfdr bench reads top 100 ns into the MSB trial, where it swings from about 0.05 to 1.55 V, so any capacitance on top that changes with its level bends the transfer of the first trial. With the switch above and its half-width dummy, `signoff sim signoff/coiboot.toml sfdr --corner tt` read 59.21 dB.

- **The dummy is an on channel on top.** The capacitance of the open switch was read in a hand deck that ramps top from 0 to 1.6 V in 1.6 us with every bottom plate following it, so that the array itself draws no current, and trk_e low. The 167 fF wire MIM is included in the totals. The dummy, whose gate is high while the switch is open, adds 100 fF at top = 0.1 V and 33 fF at 1.5 V at tt, because its channel fades as top rises and its threshold rises with the grounded well behind it. The nfet adds 36 to 26 fF over the same range and the pfet 21 to 30 fF.

| Switch (tt unless noted) | 0.1 V (fF) | 0.8 V (fF) | 1.5 V (fF) |
|---|---|---|---|
| With dummy | 323 | 306 | 256 |
| With dummy, ff_hot | 320 | 302 | 270 |
| First cut (lvt W 36 L 0.15, pfet W 10 L 0.15, dummy W 18 L 0.15) | 235 | 225 | 207 |
| Without dummy | 224 | 220 | 223 |
| Without dummy, ff_hot | 223 | 217 | 219 |

- **Dummy removed (kept).** The nfet's drain junction to its grounded well shrinks as top rises while the pfet's junction to its n-well at vdda grows, so without the dummy the two nearly cancel and the open switch is almost flat. Neither half was resized, so the park current, the on resistance and the pfet's leakage are unchanged. The sfdr bench then reads the figures below. At ss_cold the same bench reads 10.44 dB without the dummy and 57.74 dB with it, both behind the sampler of the last commit. In the frames that go wrong, vin and the bottom plates still move together for up to 100 ns after hold rises while the drivers pull the plates to their trial levels, so the sampler has not opened. The ss_cold figure therefore waits for the sampler's discharge to be mended and was not used to judge the switch.

| Corner | sfdr_db |
|---|---|
| tt | 73.10 |
| ff_hot | 75.03 |

- **Opening charge without the dummy.** The nfet's channel charge now lands on top, and the reference array's own switch puts the same charge on cmp_ref. In a hand deck of the sfdr bench's first frame with vin held at 0.05 V at ff_hot, top falls 14 mV below vcm when the switch opens, against 2 mV with the dummy. Top minus cmp_ref before the sampler opens is 1.31 mV, against 1.21 mV with the dummy. `signoff sim signoff/coiboot.toml dc8 --corner ff_hot` reads 1.233 LSB, as with the dummy, and the same deck at tt reads 0.70 LSB.
- **Leakage with top low is higher.** The larger opening step leaves top at 0.07 V instead of 0.09 V in the top_leak bench at ff_hot, so the nfet holds more voltage from vcm. That bench reads 0.084 mV at 1.6 V and 0.110 mV at 1.98 V with top low, against 0.027 and 0.046 mV with the dummy. With top high the dummy's own leakage is gone, and the drift falls from 0.041 to 0.027 mV at 1.6 V.

The cdac rows without the dummy, from `signoff sim signoff/coiboot.toml cdac` at each corner:

| Corner | park_top_vcm_max_v | park_done_ns | top_tau_ns | msb_settle_ns |
|---|---|---|---|---|
| tt | 0.038 | 23.3 | 1.43 | 5.83 |
| ss_cold | 0.281 | 42.8 | 2.17 | 11.00 |
| ff_hot | 0.032 | 15.3 | 1.09 | 6.57 |
| ss, 1.6 V, 110 C | 0.166 | 28.8 | 2.88 | 17.40 |
| ff, 1.6 V, 110 C | 0.108 | 13.1 | 1.38 | 8.43 |

The top_leak rows without the dummy, from `signoff sim signoff/coiboot.toml top_leak --corner CORNER --at vdd=1.6,1.98`:

| Corner | vdd | top_leak_low_mv | top_leak_high_mv |
|---|---|---|---|
| tt | 1.6 | 0.0059 | 0.0006 |
| tt | 1.98 | 0.0018 | 0.0005 |
| ss_cold | 1.6 | 0.0067 | 0.0007 |
| ss_cold | 1.98 | 0.0010 | 0.0001 |
| ff_hot | 1.6 | 0.0843 | 0.0270 |
| ff_hot | 1.98 | 0.1104 | 0.0096 |

## Drawn sampler

The sampler is drawn by `layout/sampler.tcl` with the kit's Magic device generators. Every transistor is a single-finger generator cell, so the 20 um and 10 um fingers of b9 and b8 are four and two 5 um devices side by side, which netgen merges. Devices sit in rows. Each row has its source and drain channel below it and its gate channel above it, with one horizontal m2 track a net, and every net that leaves a channel climbs a vertical m3 spine in a column beside the deep n-well. The boot capacitor lies to the right of the spines, with cbot on the rightmost spine and ctop brought over on m4. The small capacitors sit under it, over bare substrate.

From the bottom up, the rows are the fingers and the boost, return and discharge devices in the switched p-well, the ctop n-well devices, the substrate pull-downs and the vdda n-well pull-ups. The ctop row sits just above the deep n-well, so that the two halves of the kicked latch stay close.

### Failures met

- **capm.11 (Magic only).** The first cut put the cbot spine 0.6 um from the boot capacitor's bottom plate. The spine is joined to the lower plate only, so Magic counts it as unrelated metal3 for the upper cap and wants 1.34 um from that cap's top plate. KLayout's deck passed it. The plates now start 1.4 um from the spine.
- **m3.6, minimum m3 area.** A spine with a single via (trk, used in one channel only) came out 0.4 um long. Every spine now runs 0.5 um past its last vias, which also leaves room for its label off the vias.
- **LU.3, p-diffusion to n-tap under 15 um.** The vdda row has twelve tracks in its source and drain channel, which put the top of its tallest devices more than 15 um from the rail's taps. Every row now has a tap column at each end.
- **Slow gate ramp on the extracted netlist.** With the first floorplan and the first schematic the ron bench gave a ratio of -0.59 at ss_cold (vgs_hi 0.78 V, and a negative ron_min because the gate was still rising between the two sampling instants). The gate carried 35 fF of wiring on top of the 10 fF Cwire estimate. The schematic alone gave vgs_hi 1.37 V, and 0.50 V with Cwire grown by about 35 fF, so the weak ramp device made the turn-on depend directly on that load. The gate spine was moved next to the well with an empty slot on each side, which brought the gate wiring to 22.6 fF and the ratio to 1.10. The later schematic ramps faster and gives 1.06.
- **Gate not discharged before hold on the extracted netlist.** With the kicked-latch discharge, the sampler bench at tt gives gate_over_vin_at_hold_lo_v of about 1.4 V on the extracted cell, against 0.0004 V on the schematic. The gate is discharged 2 to 3 ns after hold rises. Grounded capacitors of the extracted size on pgate (25 fF) and pgq (14 fF) reproduce the failure on the schematic, while any one net alone does not. The latch halves sit in two wells that must be 4.5 um apart, so these loads cannot be drawn much smaller. Moving the ctop row next to the deep n-well and the kick capacitor onto bare substrate only brought pgate from 30 to 25 fF. This remains open in the schematic.

### Extraction traps

- The GDS has no p-well layer. Magic rebuilds the p-well from diffusion and taps grown by 0.13 um, closing gaps under 0.84 um, so inside the deep n-well a device far from a tap would get a floating body of its own. Every row in the switched well keeps its diffusion within 0.7 um of its neighbours and of a tap column, and the tap columns run into the well rail, so the whole well is one node.
- Magic extracts the p-well to deep n-well overlap as 120 aF/um2 between pwell and vdda (about 42 fF for the drawn well). The well diode's stand-in in the level above comes on top of that.
- The inner edge of the n-well ring lies 1.03 um inside the deep n-well. The p-well that the level above models as the diode to the deep n-well is the rectangle inside that edge.
- A label placed on a via is moved to the via layer by Magic, and that layer is no label layer in the GDS. Labels sit on the spines 0.4 um past their last via.

## Real-number model

coiboot_model wraps the unchanged coiboot_sar in a real-valued converter. The sampler holds vin at the instant the top switch opens, aperture_ns after the rising edge that drops sample, less its tracking lag tau(vin) times the input's slope, plus a kT/C draw. Each trial sets the top plate against the reference top to the sum over the plates of weight times (plate level minus the sample), plus the pedestal that the two tops keep as their switches open and the drift between them. The comparator adds its offset and a fresh Gaussian noise draw each decision, and its decision time grows as the log of one over the overdrive. A decision not made by the next rising edge leaves cmp as it was. A seed above 0 draws every plate's weight from the unit sigma (scaled by one over the root of its unit count) and one offset from the 40-seed sigma.

The model meets the transistors with its kT/C and comparator noise left out (`+quiet`), because a transient on the transistors has neither. With the noise in, a level within a fraction of an LSB of a transition reads one code either way, which hides a bias of a few tenths of an LSB and can fake one.

The bench `model` fits these from the blocks at the corner that signoff gives, all in its own run folder:

| parameter | deck | how |
|---|---|---|
| w9 to w0, wd, drift, array capacitance | `model/array_fit.sp` | cdac with the converter's reference array, vcm plates and comparator; each plate stepped by 0.5 V with the top floating, the step on top over the plate's step |
| pedestal | `model/sampling_fit.sp` | coiboot_analog with the logic's requests from kit buffers, parked as after reset, then a held 0.25 V and 1.25 V sampled as the logic does; top minus the reference top midway between trk_e and trk falling, less each plate's weight times its distance from vin; the mean of the two |
| tau0, tau1, tau2 | `model/tracking_fit.sp` | sampler, cdac, drivers and phase_gen with sample held high and a 468.75 kHz full-scale tone; the plates' lag behind the source fitted to tau(vin) dvin/dt by least squares over one period |
| cmp_offset, resolve_ns, latch_tau_ns | `benches/cmp_speed_deck.sp` | the cmp_speed search with no mismatch at 0.7 mV and 7 mV of overdrive; the time constant is their difference over ln 10 |
| cmp_noise | `benches/cmp_noise.sp` | the .noise estimate, so it is an estimate and says so |
| unit_sigma, offset_sigma | `model/mismatch_fit.sp` | kit mismatch on: 200 unit MIMs read by an AC current, and 40 comparators on a 2 mV staircase about vcm (the bin's 2 mV squared over 12 is taken off the variance) |
| aperture_ns, and the codes to agree with | `benches/dc8.sp` | the eight DC inputs on the transistors, the extracted sampler included; the sampling instant is trk_e's falling edge read from their waveform |

The fit at each corner (`signoff sim signoff/coiboot.toml model --corner CORNER`, this tree, with the reference array's 40 ohm) gives:

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| w9 | 0.4793 | 0.4815 | 0.4766 |
| w0 | 0.000939 | 0.000943 | 0.000935 |
| array with top parasitic (pF) | 6.19 | 7.67 | 4.96 |
| pedestal, top minus reference top (mV) | -0.108 | -0.089 | -0.093 |
| tau0 (ns) | 0.475 | 0.606 | 0.389 |
| tau1 (ps/V), tau2 (ps/V2) | -4.6, -2.1 | -24.5, 13.9 | 8.4, -8.8 |
| unit sigma (%) | 0.293 | 0.277 | 0.311 |
| offset, no mismatch (mV) | 0.017 | 0.021 | 0.023 |
| offset sigma, 40 comparators (mV) | 3.76 | 3.50 | 3.91 |
| noise, .noise estimate (mV rms) | 0.231 | 0.189 | 0.306 |
| decision time at 0.7 mV (ns) | 3.97 | 6.94 | 2.57 |
| regeneration time constant (ns) | 0.070 | 0.101 | 0.008 |
| sampling instant after the edge (ns) | 1.75 | 1.76 | 1.75 |
| SNDR, nominal (dB) | 59.74 | 60.10 | 59.22 |
| SNDR, worst of 10 seeds (dB) | 59.46 (seed 7) | 59.79 (seed 5) | 58.81 (seed 9) |

The weights sum to 0.959 at tt, so the top plate's parasitic takes 4.1 % of every step. The drift between the two arrays is under 1 uV over a conversion at every corner. At ff_hot the decision time moves by only 21 ps between 0.7 and 7 mV of overdrive, so the fitted time constant is small, and every decision of a near-Nyquist record is made well inside its half cycle at every corner.

### Against the SNDR budget

The budget in the architecture adds quantization 0.42 mV, comparator noise 0.25 mV, capacitor mismatch 0.07 mV, distortion 0.12 mV and kT/C 0.03 mV to 0.51 mV, about 59 dB. The model departs from it in these ways:

- Quantization is the real staircase of a 1024-code record, so the ideal model gives 60.82 dB at -1 dBFS, not the 60.96 dB of the formula.
- Noise is the fitted .noise estimate (0.19 to 0.31 mV over the corners), a transient-free number because ngspice's devices are silent in transient.
- Distortion comes from the tracking lag alone. The sampler's own charge injection and the boosted gate's residual vin dependence are not in the model, because the fingers open after the top switch and their charge does not reach the top plate. The sfdr bench on the transistors (70.7 dB at ss_cold) is the figure for them, and its harmonics sit at about 0.15 mV, above the 0.12 mV of the budget.
- The pedestal moves every code alike, so it costs no SNDR. The drift with the arrays at the same level is below a microvolt. The top switch's leakage at the ends of the top plate's range is judged by its own row (top_switch_leak), not by the model.
- The comparator's offset moves every code alike and costs no SNDR at -1 dBFS until it clips, which is why the record is at -1 dBFS.

### Long records

`make model-records` fits the model at tt and runs two records from its parameters with `model/long.tcl`: a 16384-code sine at -1 dBFS and 7663 cycles (the 1024-code record's relative frequency), and a 65536-conversion ramp from -0.01 to 1.51 V, 64 conversions a code, whose histogram gives DNL and INL over every code with the end codes left out. Results of the run of 25 December 2026 on this tree, from the fit at tt above:

| record | SNDR (dB) | SFDR (dB) | DNL max (LSB) | INL max (LSB) | missing codes |
|---|---|---|---|---|---|
| nominal | 59.70 | 85.07 | 0.219 | 0.193 | 0 |
| seed 7 (worst of the ten at tt) | 59.63 | 81.58 | 0.235 | 0.211 | 0 |

Both records are above the 55 dB of the model's SNDR row and neither misses a code. The nominal DNL is what the comparator's 0.23 mV of noise leaves on a record of 64 conversions a code.

### Agreement with the transistors

On sixteen DC levels that no bench uses (0.0437 + 0.0929 k V), the model fitted at tt read one code high on six and never low. The array deck stepped both arrays from ideal sources, so it gave both tops the same pedestal (-9.27 mV at tt) and the model took their difference as zero. In the converter the main array's bottoms hang on the fingers and the 50 ohm source as its top switch opens, while the reference array's sat at vssa, so the two arrays kept different shares of the switches' charge. `model/sampling_fit.sp` now reads that difference on coiboot_analog itself. With the reference array's bottoms still grounded it read 0.262, -0.187 and 0.880 mV at tt, ss_cold and ff_hot (0.18, -0.13 and 0.60 LSB), and the converter's offset over the 24 levels of dc8 and the sixteen lay between -0.19 and -0.13 LSB at tt, 0.13 and 0.17 at ss_cold and -0.71 and -0.67 at ff_hot, where the model with the pedestal gave -0.16, 0.16 and -0.58.

Mean model code minus transistor code, in LSB, on that circuit (every differing code one code off, except the one noted):

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| before, eight inputs | +0.250 | -0.125 | +0.750 |
| before, sixteen levels | +0.375 | 0.000 | +0.875 (one level 2 codes off) |
| pedestal, noise kept, eight inputs | +0.125 | +0.250 | +0.375 |
| pedestal, `+quiet`, eight inputs | +0.125 | 0.000 | +0.125 |
| pedestal, `+quiet`, sixteen levels | +0.063 | 0.000 | +0.125 |

The sixteen levels at ss_cold and ff_hot ran before phase_gen's inputs were driven by buf_1 cells. At tt they ran on both, with the same transistor codes.

With the reference array's 40 ohm (Capacitor array, second cut, Converter offset) the same deck reads -0.108, -0.089 and -0.093 mV, and the model bench gives code_diff_lsb 0 and code_mean_diff_lsb 0.000 at every corner (`signoff sim signoff/coiboot.toml model --corner CORNER`). The sixteen levels were not run again on that circuit.

Before the resistor, the model still read about 0.1 LSB high at ff_hot. A converter run of two conversions at ff_hot showed top minus the reference top at each decision within 0.02 mV of the fitted pedestal, and one decision taken at -0.01 mV resolved as top high, where the comparator fit put the threshold at +0.064 mV. That remainder is the comparator's threshold in the converter, about 0.1 mV below the cmp_speed search, which is near the solver's own scatter (the pedestal reads 0.05 mV lower with device bypass on, and differs by up to 0.03 mV from sample to sample).

The sampling instant was checked on the pedestal deck with 1 mV/ns ramps of both signs through 0.75 V. The top plate's charge holds the plates' level of 0.04, 0.27 and 0.00 ns before trk_e falls at tt, ss_cold and ff_hot, which with the plates' lag puts the sampled source 0.51, 0.86 and 0.39 ns ahead of trk_e. The top switch opens a little after trk_e, and the top plate lags vcm by its switch's resistance times the array (about 0.23 ns at tt), which tau does not hold. Both move only where a moving input is read, so neither the held levels nor the SNDR change. aperture_ns stays trk_e's falling edge from the dc8 waveform, a timing that no code enters. That waveform is written on a 1 ns grid, so it reads 1.75 ns at tt where a measure on the pedestal deck gives 1.94 ns.

### Failures met

- **Icarus and strings.** Icarus 13 stops with "%cmp/u operand width mismatch" when a `case` switches on a `string`, both in the bench's mode and in the parameter reader. Both compare in turn with `==`.
- **A held level kept its step's slope.** The lag term used the slope of the last change of vin, so for the eight DC levels the step at the start of the record (0.05 V in 1 ns) stayed on as 0.05 V/ns and put the first code 16 LSB low (18 against 33 on the transistors). A vin that has not moved for 5 ns is now taken as still.
- **The drift scaled twice.** The array deck prints the drift in V/ns and the fit multiplied it by 1e-9 again. The drift is below a microvolt over a conversion at every corner, so no figure moved.
- **Paths in d_cosim.** ngspice lowers the case of a model's string arguments, so the logic's image is linked into the run folder and named relative to it. The ramp's segments first missed this. In a clean clone under a path with capitals, Icarus could not open the logic in any segment, and one of them hung in d_cosim's start-up until it was stopped. Both benches now use one helper for the link.
- **A bench judged by a model changed under it.** A model bench at ff_hot stopped with "unknown parameter top_pedestal", because the model's source was edited while the bench ran its fits. The bench compiles the model only when it judges, so baselines run from a copy of the tree.
- **Device bypass in the pedestal deck.** With `.option bypass=1`, as in the converter decks, the pedestal read 0.214 mV at tt against 0.261 mV without it, while the converter's offset at tt then asked for 0.22 to 0.31 mV. The pedestal deck runs without bypass, for 12 to 13 s a corner.

## SAR logic

`model/logic_bench.sv` runs coiboot_sar inside the ideal model and checks every code against the decisions that the model's comparator actually made, so it checks the logic and not the analog. It drives a 2048-conversion ramp and a 1024-conversion sine, and checks one valid per 16 cycles, the sample, park and cmp_en phases against the timing table, en dropped mid-conversion and rst_n asserted mid-conversion. `model/reset_test.sv` holds rst_n low with every input unknown and then known, and counts each output bit that is X or Z. Both run from `benches/logic.tcl` (bench `logic`): 3092 conversions, 0 failures and 0 unknown bits (`signoff sim signoff/coiboot.toml logic`). The planted fault fault_logic types the MSB trial one place too far (10'b01_0000_0000), and the bench counts 84837 failures on it.

## Flow

`flow/flow.tcl` runs the stock OpenROAD flow on sky130_fd_sc_hd for coiboot_sar with a 62.5 ns clock, 5 % early and late derates and two corners: slow is ss at 1.40 V and 100 C, fast is ff at 1.95 V and -40 C. No Liberty file reaches 1.6 V at 110 C or 1.98 V; the comment in `flow/config.mk` gives the reasoning, and timing the same netlist with the other ss and ff files gave more slack. Every port sees a buf_2 with 10 fF of load. en and rst_n are due 12.5 ns after the rising edge (rst_n asserts at any time but is released in step with clk), cmp 25 ns after the falling edge (20 ns of decision plus phase_gen, the SR latch and the buffer), and the outputs 5 ns after the rising edge so that the MSB trial keeps its 24 ns to settle. The worst setup path is the park register to its output at the slow corner, and repair put two delay gates on rst_n for its removal check.

The stock final report keeps only the worst slack over both corners, so a post-report hook writes each corner's worst setup and hold path, and the bench checks the least of them against the stock metric before it prints. A missing section fails. With `signoff sim signoff/coiboot.toml flow` the flow gives no routing or antenna violation, setup slack 1.111 ns and hold slack 1.114 ns at slow, 4.032 ns and 0.291 ns at fast.

## Benches and measurements

- **A negative phase separation read as a positive one.** The phases bench gathered each pair of separations with `compose ... values`, which reads "2.4 -0.5" as the expression 2.4 - 0.5. A hold edge that came 0.5 ns before its trk edge was reported as 1.9 ns. The known-answer case with that swapped edge showed it. The vectors are now filled one element at a time.
- **The power of a parked converter.** The power bench saved only the supplies, so a run in which the logic never started printed the power of a parked converter. It now measures the eighth valid pulse of its window, and the run fails when that measure does.
- **Tracking read after the source resistors.** The tracking bench read top against the decoupled vcm and the fingers against the sampler's own input. It now reads both against their sources, so the drops across the 50 ohm and 1 kohm count. At tt, top_error_mv reads 0.286 mV this way (`signoff sim signoff/coiboot.toml tracking --corner tt`).
- **Stress on the sampler alone.** The stress bench judged the sampler's devices only. It now walks coiboot_analog and every leaf in it, 2454 devices, and judges each switched p-well against its deep n-well. The stand-in MIM of a well junction cannot conduct, so that junction is probed directly.
- **Noise with inn on the decoupled vcm.** The cmp_noise bench now takes inn from the reference array with its switch closed, and prints the integration point (latch outputs, tail current) that it linearises. A point outside its bounds prints no figure. The estimate is 0.231, 0.189 and 0.306 mV rms at tt, ss_cold and ff_hot (`signoff sim signoff/coiboot.toml cmp_noise --corner CORNER`), tail currents 152, 47 and 369 uA.
- **The sfdr stand-in parked for two cycles** and left the lower plates low. It now parks in the last cycle only and leaves each frame's own ideal code on the plates before it, so the park's charge follows the code. On the first cut's circuit the figure at tt moved from 69.4 to 69.33 dB with this change (`signoff sim signoff/coiboot.toml sfdr --corner tt` on a copy of the first cut with the new stand-in).
- **Ramp time step.** Without a TMAX, ngspice capped the ramp's internal step at its 1 ns print step. With `.tran 1n 32.5u 0 5n` the ramp at tt gives the same 0.749 LSB over 32 conversions on the first cut's circuit, in 22 minutes of wall time on a partly loaded machine, where the first whole run recorded 36 CPU-minutes without it (`signoff sim signoff/coiboot.toml ramp --corner tt`). The other converter decks keep their print step as the internal cap.
- **The ramp in four segments.** In the first whole run with the model, the ramp at tt took 28 CPU-minutes on one core and set the wall time of CI. `benches/ramp.tcl` now runs the same deck as four 8.5 us segments side by side, each from reset with the input that the whole ramp has 8, 16 or 24 us later, and judges the first eight conversions of each. Every conversion ends parked, so a segment's first conversion starts from the same state as any other, after a longer park. The 32 codes are the same as the single run's, and max_error_lsb is 0.700 LSB in both (`signoff sim signoff/coiboot.toml ramp --corner tt`, 8.5 minutes of wall time and 32 CPU-minutes with the whole run of CI beside it). Side by side, the segments added runs beyond the cores that signoff had given out, so they now run only as many at once as nproc allows, one under signoff (Run time).

## Run time

A converter run spends its time at the clock edges. On the model bench's deck of the eight DC inputs at tt, stopped at 1.5 us with `rusage all` after `run`, a third of the accepted time points fall within 2 ns after a rising clock edge, where the logic's outputs, the kit cells and the drivers switch, and a sixth at the falling edge, where the comparator decides. Between edges ngspice takes about one point a nanosecond, and those points converge in one or two iterations. About two thirds of the analysis was device load, so the levers were fewer devices and cheaper evaluations rather than fewer points.

Each step below was run on that deck, one after the other on a machine shared with other work, so the seconds carry some scatter. The steps that the times alone could not settle were also run side by side with the step before them.

| deck | analysis (s) | time points (rejected) | iterations | equations |
|---|---|---|---|---|
| as it was, a kit MIM a unit | 122.2 | 10,305 (2,436) | 35,735 | 3,532 |
| one MIM a plate | 85.8 | 10,312 (2,445) | 36,123 | 3,532 |
| codes and valid from the logic's bridge, without kit cells | 62.0 | 10,315 (2,437) | 35,825 | 2,938 |
| device bypass | 34.5 | 10,327 (2,451) | 35,690 | 2,938 |
| KLU | 24.9 | 10,312 (2,440) | 35,635 | 2,938 |

- **One MIM a plate.** Side by side, the deck with a MIM a unit took 97.8 s and the one with a MIM a plate 70.4 s. `xschem/cdac_gen.tcl` now types one instance a plate, with m and mult set to its units. The kit scales its mismatch sigma by the subcircuit's mult, not by m: forty draws of one 1.5 x 1.5 um instance with m = 512 scattered by 0.29 %, a single unit's sigma, and with mult = 512 beside it by 0.013 %, which is the sigma of the sum of 512 units. The model's unit-capacitor fit keeps its 200 single units.
- **Codes from the bridge.** The codes and valid drive no analog block, but each carried a kit buf_2 in coiboot and a buf_1 load in the benches, 23 cells and a fifth of the deck's devices. They now leave the d_cosim bridge as they are.
- **Device bypass.** `.option bypass=1` keeps a device's last evaluation while its terminals move less than the tolerances. The eight codes are the same (0.633 LSB worst, -0.125 LSB mean at tt on the circuit of that day), and sfdr read 73.00 dB at tt with it, and 70.65 dB at ss_cold with it and KLU, against 73.01 and 70.67 dB before. The model's pedestal deck is the one deck that reads tens of microvolts, and runs without it.
- **KLU.** Side by side on the whole 8.45 us, KLU took 171 s against 220 s with the same eight codes. `.noise` runs keep the default solver, because KLU breaks it.
- **Not kept.** A TMAX of 5 ns took 9 % of the points away, all of them idle ones, and no time (37.2 s against 34.5 s). Gear integration took a third more points and ran 21 % longer.

Together these took the eight DC inputs at tt from about 20 CPU-minutes on a loaded machine to 3 minutes, so they run on the transistors once a corner, inside the model bench, and the dc8 bench is gone. Two more block decks were cut the same way:

- **Comparator trials.** Each cmp_speed trial was capped at a 20 ps step over its 59 ns. With steps of up to 0.1 ns between edges, one search at tt took 10.5 s against 25.0 s, with the offset 44.5 uV against 44.2 uV and the decision times within 10 ps. The 40 seeds, the systematic offset and the model's comparator fits all use it.
- **The flow** takes the cores that nproc gives it, one under signoff, instead of two.

A bench runs no more decks at once than nproc gives it. signoff sets OMP_NUM_THREADS to 1 for each of its runs, so under signoff the ramp's four segments and the model bench's decks run one after the other. Run alone under `taskset -c 0,1` on an otherwise idle machine, with `signoff sim signoff/coiboot.toml BENCH --corner tt`, the ramp took 11.7 minutes of wall time and 11.3 CPU-minutes, its four segments one after the other at about 3 minutes each (0.536 LSB), and the model bench 5.6 minutes and 5.5 CPU-minutes, of which the transistor run took 2.8 minutes, the 40 comparators and 200 units of the mismatch fit 1.6 minutes and every other fit and the model's own records under a minute together. Both stay under a third of their 60-minute limits on one core.

### Cost of a CI run

The clean-clone `.ci/run` of a9c3433 took 23 minutes and 97 CPU-minutes on 8 cores. Each run's time below is from its folder's first and last files, one core a run, with the machine full for the first 10 minutes:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| model, eight transistor conversions and fits | 400 s | 379 s | 384 s |
| model again under fault_model_sndr | 347 s | 346 s | 334 s |
| ramp, four segments one after the other | 683 s | | |
| sfdr | 315 s | 311 s | 309 s |
| power | 236 s | | |
| stress | 159 s | 155 s | 161 s |
| cmp_speed, 40 seeds | | 394 s in all | |
| cdac | 73 s | 73 s | 64 s |
| tracking | 58 s | 58 s | 47 s |
| sampler | 42 s | 46 s | 41 s |
| phases | 30 s | 31 s | 33 s |
| ron, and again under ron_boot_cap | 15 s, 12 s | 13 s, 12 s | 14 s, 12 s |
| cmp_offset | 12 s | 11 s | 11 s |
| top_leak, at 1.6 and 1.98 V | 4 s, 4 s | 5 s, 5 s | 4 s, 3 s |
| cmp_noise | 1 s | 2 s | 1 s |
| flow, once | 86 s | | |
| logic, and again under fault_logic | 5 s, 7 s | | |

The specification rows took 78 CPU-minutes and the planted faults 18. The ramp started first and ran for 11 minutes on its own core, so it set the wall time of the rows. The fault's copy ran the model bench two corners at a time, so that fault took 11.4 minutes. signoff/sampler.toml took under a minute.

- **A comparator seed outgrew its preset.** In the clean-clone run before it, of b52b3c0 (22 minutes, 94 CPU-minutes), seed 10 of the 40 at ss_cold gave no value: its offset is 10.3 mV, and the search preset the latch against the polarity under test with only 10 mV, so the falling search never started from a high output and its decision time could not be measured. With one MIM a plate the kit's mismatch draws fall on the comparator's devices in another order, so the 40 fixed seeds are new draws. The preset is now 30 mV, the width of the search itself, in the bench and in the model's comparator fit. Seed 10 then gives 10.28 mV and 6.62 ns, and the 40 seeds give a decision time of 7.32 ns at worst and an offset sigma of 3.40 mV (`signoff sim signoff/coiboot.toml cmp_speed --corner ss_cold --samples 40`, 7.8 CPU-minutes), against 7.34 ns and 3.06 mV on the earlier draws.

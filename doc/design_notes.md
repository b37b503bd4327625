# Design notes

Each note is a design failure met while building the first cut of the converter, with its cause and the fix that was taken. Figures come from `signoff sim signoff/coiboot.toml BENCH --corner CORNER` on the schematic.

## Sampler

- **Boost never finished at high vin.** The gate of the weak ramp pfet was only released by a device on the boosted gate, which stalls while the boot capacitor's bottom plate follows the gate (gate-source voltage -0.31 V at vin 1.45 V). A pull-down on trk now releases it as tracking starts.
- **Bottom plate of the boot capacitor moved 0.36 V at track start**, and the floating gate of the ramp pfet rose to 2.2 V (0.4 V forward bias on its pull-up). That node is now released as tracking starts, and a 6 x 6 um pfet capacitor holds the bottom plate.
- **p-well led the bottom plate by 0.18 V**, because a body tie to vin has no body effect of its own. The body tie now goes to the boot capacitor's bottom plate, so the p-well can never lead it.
- **Overstress in the first charge path.** An enable pfet gated by the inverted hold saw 2.3 V from gate to drain as hold began. That path was removed, and one long pfet from vdda charges the boot capacitor.
- **Boosted gate not discharged before hold at high vin (open).** When trk falls, the discharge device's gate reaches only vdda while its source sits at vin, so at vin 1.5 V it barely conducts. hold then grounds the bottom plate and the p-well under a boosted gate, which puts 1.76 vdda across a finger's gate and bulk at tt and 1.86 vdda at ss_cold. The fingers also stay on into the first trial, so at ss_cold the drivers fight the input through them and the sfdr bench reads 10.4 dB. The fix needs a discharge gate drive referred to the boot capacitor, and is the next change to the sampler.
- **Capacitive kick on the discharge gate (tried, not kept).** A 60 fF MIM from a local pulse, high from trk falling to hold rising, lifted the discharge device's gate by about 0.8 vdda above the bottom plate, and the boosted gate fell to the bottom plate within 1 ns at every vin. Two faults came with it. The gate's charge flowed into the floating bottom plate and lifted it by 0.43 V, with the boot capacitor's top plate to 3.5 V at tt. When the pulse ended at hold, the kicked node fell below the bottom plate, which left 2.3 V from the top plate to it. The sampler was returned to its first cut. A working version has to return the gate's charge to vin rather than to the bottom plate, and keep the kicked node referred to the plates as hold begins.

## Capacitor array and drivers

- **Driver width parameter lost.** xschem wrote no parameter on the driver's own `.subckt` line, so ngspice stopped with "0 formal but 1 actual params". The symbol's format now carries `@units=512` ahead of the symbol name.
- **Park too slow at tt.** With the park device at L 1 um and W of 40 nm a unit, parking took 71 ns against a 62.5 ns cycle. It is now L 0.5 um and 50 nm a unit (33 ns at tt).
- **Top plate over the supply while parking at ss_cold.** With an nfet-only top switch the lvt device saturates and top rose to 2.04 V, 1.2 V over vcm. A pfet half now conducts as top becomes its source, which brings the peak to 1.49 V (0.61 V over vcm), still over the 0.4 V bound (open).
- **Wider top switch and a current-limited park (tried, not kept).** Doubling the top switch (lvt 72 um, pfet 20 um) and giving the park device L 1 um and 55 nm a unit brought the ss_cold park bump to 0.34 V. The array then parked in 92 ns at ss_cold, longer than its cycle, the switch's leakage at ff_hot rose to 0.50 mV over a conversion, and dc8 at ff_hot missed with 2.23 LSB. With the faster trk_e edge that the larger gate needed, the converter also read 0.5 LSB low at tt, so the ramp missed with 1.14 LSB. The park bump has to be met with less park current at the slow corner, or with a boosted top switch gate, not with a larger switch.

## Comparator

- **Latch loading set the offset.** A NAND latch straight on the StrongARM outputs loaded them unequally with its stored state (4.3 mV systematic offset at ss_cold). Isolation inverters now sit on both outputs, followed by a NOR latch.
- **Kickback shared unequally.** The input pair's channel charge divides differently between the 5.6 pF floating top plate and the decoupled vcm, which gave 1.0, 1.4 and 2.4 mV of offset at ss_cold, tt and ff_hot. A clk-driven dummy device on each input returns that charge. At 3.5 um it leaves -0.18, -0.23 and -0.26 mV.
- **Noise.** Without integration capacitors the estimate was 1.2 mV rms at tt. 6 x 6 um MIM capacitors on the integration nodes set the integration time. At 8 x 8 um the preset decision failed at ss_cold, so the offset search went wrong without an error. The bench now rejects any trial that does not start from its preset state.

## Phase generator

- **Delay cell inverted.** The first delay cell had three inversions, so every delayed phase was inverted and the reset state was wrong. It now has two.
- **Unequal delay edges.** The cell's nfet edge was faster than its pfet edge (1.3 ns against 2.2 ns at tt), which would have left less than 1 ns of non-overlap at ff_hot. The nfet is now 2 um long.

## Converter

- **Top switch charge shifted every code.** The top switch leaves 2.4, 8.1 and 3.1 mV on the floating top plate when it opens (tt, ss_cold, ff_hot), which would have moved every code by up to 5.5 LSB. A second array with its bottom plates grounded and its own top switch now drives the comparator's other input, so both inputs carry the same charge, leakage and kickback load. dc8 then reads 0.70, 0.37 and 1.17 LSB worst error.
- **Input read at the wrong node.** The conversion measurement first read vin at the sampler's own input, interpolated on a 1 ns grid across the sampling edge, whose kick on that node is about 1.2 mV. It now reads the source ahead of the 50 ohm resistor, so the kick counts as the converter's error.
- **Tracking read inside the sampling edge.** Reading top minus vcm at the 50 % point of trk_e gave 2.8 to 6.5 mV, which is the edge's feedthrough and not settling. The tracking bench reads 1 ns ahead of the edge, and the fixed offset of the edge is carried by dc8.

- **Well diode stalls the simulator.** The kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` stops ngspice's transient with "timestep too small" at about 11 ns in a plain test of one diode fed from 1 kohm, at any area from 200 to 720 um2. The p-well junction of the 720 um2 well is carried by a 12.5 x 12.5 um MIM of its zero-bias capacitance (about 320 fF), and the stress bench checks the p-well against vdda for forward bias.
- **Logic not found in the stress bench.** The stress bench writes its own deck, and gave d_cosim the compiled logic by its absolute path. ngspice lowers the case of the whole deck, so in a clone under a folder with capitals Icarus could not open the file. ngspice then stalled at tt, and at the other corners it ran on without the logic and printed figures for a converter that never moved. The compiled logic is now linked into the run folder under a lower-case name, and the runner fails on Icarus's "Unable to open input file".

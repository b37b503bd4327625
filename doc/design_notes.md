# Design notes

Each note is a design failure met while building the first cut of the converter, with its cause and the fix that was taken. Figures come from `signoff sim signoff/coiboot.toml BENCH --corner CORNER` on the schematic.

## Sampler

- **Boost never finished at high vin.** The gate of the weak ramp pfet was only released by a device on the boosted gate, which stalls while the boot capacitor's bottom plate follows the gate (gate-source voltage -0.31 V at vin 1.45 V). A pull-down on trk now releases it as tracking starts.
- **Bottom plate of the boot capacitor moved 0.36 V at track start**, and the floating gate of the ramp pfet rose to 2.2 V (0.4 V forward bias on its pull-up). That node is now released as tracking starts, and a 6 x 6 um pfet capacitor holds the bottom plate.
- **p-well led the bottom plate by 0.18 V**, because a body tie to vin has no body effect of its own. The body tie now goes to the boot capacitor's bottom plate, so the p-well can never lead it.
- **Overstress in the first charge path.** An enable pfet gated by the inverted hold saw 2.3 V from gate to drain as hold began. That path was removed, and one long pfet from vdda charges the boot capacitor.
- **Boosted gate not discharged before hold at high vin (open).** When trk falls, the discharge device's gate reaches only vdda while its source sits at vin, so at vin 1.5 V it barely conducts. hold then grounds the bottom plate and the p-well under a boosted gate, which puts 1.76 vdda across a finger's gate and bulk at tt. A fix needs a discharge gate drive referred to the boot capacitor (a latch between its plates, flipped by the phases), and is the next change to the sampler.

## Capacitor array and drivers

- **Driver width parameter lost.** xschem wrote no parameter on the driver's own `.subckt` line, so ngspice stopped with "0 formal but 1 actual params". The symbol's format now carries `@units=512` ahead of the symbol name.
- **Park too slow at tt.** With the park device at L 1 um and W of 40 nm a unit, parking took 71 ns against a 62.5 ns cycle. It is now L 0.5 um and 50 nm a unit (33 ns at tt).
- **Top plate over the supply while parking at ss_cold.** With an nfet-only top switch the lvt device saturates and top rose to 2.04 V, 1.2 V over vcm. A pfet half now conducts as top becomes its source, which brings the peak to 1.49 V (0.61 V over vcm), still over the 0.4 V bound.

## Comparator

- **Latch loading set the offset.** A NAND latch straight on the StrongARM outputs loaded them unequally with its stored state (4.3 mV systematic offset at ss_cold). Isolation inverters now sit on both outputs, followed by a NOR latch.
- **Kickback shared unequally.** The input pair's channel charge divides differently between the 5.6 pF floating top plate and the decoupled vcm, which gave 1.0, 1.4 and 2.4 mV of offset at ss_cold, tt and ff_hot. A clk-driven dummy device on each input returns that charge. At 3.5 um it leaves -0.18, -0.23 and -0.26 mV.
- **Noise.** Without integration capacitors the estimate was 1.2 mV rms at tt. 6 x 6 um MIM capacitors on the integration nodes set the integration time. At 8 x 8 um the preset decision failed at ss_cold, so the offset search went wrong without an error. The bench now rejects any trial that does not start from its preset state.

## Phase generator

- **Delay cell inverted.** The first delay cell had three inversions, so every delayed phase was inverted and the reset state was wrong. It now has two.
- **Unequal delay edges.** The cell's nfet edge was faster than its pfet edge (1.3 ns against 2.2 ns at tt), which would have left less than 1 ns of non-overlap at ff_hot. The nfet is now 2 um long.

## Converter

- **Well diode stalls the simulator.** The kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` stops ngspice's transient with "timestep too small" at about 11 ns in a plain test of one diode fed from 1 kohm, at any area from 200 to 720 um2. The p-well junction of the 720 um2 well is carried by a 12.5 x 12.5 um MIM of its zero-bias capacitance (about 320 fF), and the stress bench checks the p-well against vdda for forward bias.

# coiboot

coiboot is a 10-bit, 1 MS/s successive-approximation ADC hard IP on SKY130 for on-die voltage and temperature telemetry. It converts 0 to 1.5 V against a 1.5 V reference, from a 1.6 to 1.98 V supply and -20 to 110 C. The input is sampled on the bottom plates of a binary MIM array through a clock-bootstrapped switch whose p-well is switched with the phase. Between tracking and holding, a small latch on the boot capacitor turns the boosted gate's discharge on with a full supply of drive at every input, and returns the gate's charge to the input. While tracking, the p-well is tied to the input, so the on-resistance stays flat up to the reference. While holding, it is grounded, so no junction forward-biases as the drivers move the plates. The comparator compares the array's top plate with a second array whose bottom plates return to ground through 40 ohm, as the main array's sit behind the fingers and the source, so the top switch's charge and leakage and the comparator's kickback fall on both inputs alike and the eight DC inputs of the specification read their ideal codes at every corner.

```
            vcm ──┤top switch├──┬── top ─────────────┐
                                │                     │   ┌───────────┐ cmp_out ┌─────────────┐
 vin ─┬─ finger 9 ─ b9 ─┤512C├──┤                     ├──►│ StrongARM │────────►│ coiboot_sar │─► code[9:0]
      ├─ finger 8 ─ b8 ─┤256C├──┤                     │ ┌►│ + SR latch│         │ SystemVerilog│─► valid
      │   ...                   │                     │ │ └─────▲─────┘         │ (d_cosim)   │
      ├─ finger 0 ─ b0 ─┤ 1C ├──┤   reference array ──┼─┘ cmp_ref │ cmp_clk     └──────┬──────┘
      └─ finger d ─ bd ─┤ 1C ├──┘   (40 ohm from the  │           │                    │ sample, park,
         ▲            ▲ b9..bd       bottoms to vssa) │      ┌────┴─────┐              │ cmp_en, dac[9:0]
  sampler: boosted    cdac_driver x11                 │      │ phase_gen│◄── clk ──────┘
  gate, switched      (vref / vssa / off,             │      └──────────┘
  p-well              slow park to vref)  trk, hold, drv_en, park_d, trk_e
```

## Results

The sampler is drawn in Magic and every converter bench simulates its extracted netlist. The other blocks are simulated as schematics, and the logic runs in Icarus through d_cosim. A real-number model, fitted from block simulations at each corner, gives the converter's SNDR. The datasheet is `doc/datasheet.md`. `signoff run signoff/sampler.toml` gives SIGNOFF PASS (DRC, LVS in netgen, extraction, and the Ron ratio on the extracted sampler at all three corners). `signoff run signoff/coiboot.toml` is SIGNOFF OPEN: every row that is not met, and every part not built yet, is listed in `signoff/pending`.

Figures are the worst over the corners that each row names (tt 1.8 V 27 C, ss_cold 1.6 V -20 C, ff_hot 1.98 V 110 C). They come from the clean-clone `.ci/run` of commit a9c3433 (25 December 2026), one run for each bench and corner, and the model rows from `signoff sim signoff/coiboot.toml model --corner CORNER` on this tree, whose pedestal deck loads the comparator's output as coiboot does. "extracted" means the sampler extracted from its layout with the other blocks on the schematic.

| row | figure | limit | worst corner | from | status |
|---|---|---|---|---|---|
| ron_ratio, 0.05 to 1.45 V | 1.045 | at most 1.3 (1.15 stretch) | ss_cold | extracted | met, stretch met |
| sfdr, 468.75 kHz | 70.63 dB (72.87 at tt, 74.91 at ff_hot) | at least 66 dB | ss_cold | extracted | met |
| convert_typical, slow ramp | 0.536 LSB | at most 1 LSB | tt | extracted | met |
| convert_corners, eight DC inputs | 8 of 8 | 8 | every corner | extracted | met |
| dc_accuracy, eight DC inputs | 0.367 LSB | at most 2 LSB | every corner | extracted | met |
| cmp_resolve, 40 seeds | 7.32 ns | at most 20 ns | ss_cold | schematic | met |
| cmp_noise, .noise estimate | 0.306 mV rms | at most 0.6 mV | ff_hot | schematic | met |
| power | 29.1 uW | at most 250 uW | tt | extracted | met |
| model_sndr, -1 dBFS near Nyquist, worst of nominal and 10 seeds | 58.81 dB (59.46 at tt, 59.79 at ss_cold) | at least 55 dB (58 stretch) | ff_hot | model | met, stretch met |
| model_agreement, eight DC inputs | 0 LSB | at most 1 LSB | every corner | model | met |
| logic_bench | 0 failures in 3092 conversions | 0 | once | logic | met |
| logic_reset | 0 unknown outputs | 0 | once | logic | met |
| flow_violations | 0 | 0 | once | flow | met |
| flow setup and hold slack, slow | 1.111 ns and 1.114 ns | at least 0 | ss 1.40 V 100 C | flow | met |
| flow setup and hold slack, fast | 4.032 ns and 0.291 ns | at least 0 | ff 1.95 V -40 C | flow | met |

The eight DC inputs run on the transistors in the model bench, which also fits the model at that corner, so convert_corners, dc_accuracy and model_agreement read one run a corner.

The project's own rows, from the budgets of the architecture:

| row | figure | limit | worst corner | status |
|---|---|---|---|---|
| converter_offset, mean signed code error over the eight DC inputs | 0.000 LSB | within 0.25 LSB | every corner | met |
| model_bias, mean signed difference of model and transistor codes | 0.000 LSB | within 0.25 LSB | every corner | met |
| tracking_top, top minus vcm at its source after a full-scale step | 0.631 mV | at most 0.37 mV | ss_cold | open, out of reach |
| tracking_finger, plate minus vin at its source after a full-scale step | 0.018 mV | at most 0.37 mV | ff_hot | met |
| stress_pairs, worst terminal pair of any device over vdda | 1.189 | at most 1 | ss_cold | open |
| stress_forward_bias | 0.481 V | at most 0.25 V | ff_hot | open |
| stress_top_low, headroom above -0.1 V | 0.158 V | at least 0 | ff_hot | met |
| stress_top_high, headroom below vdda + 0.1 V | 0.086 V | at least 0 | ss_cold | met |
| stress_top_vcm, top within 0.4 V of vcm with the switch closed | 0.281 V | at most 0.4 V | ss_cold | met |
| sampler_boost_low, boosted vgs over vdda at vin 0.05 V | 0.902 | at least 0.9 | ff_hot | met |
| sampler_boost_high, boosted vgs over vdda at vin 1.45 V | 0.877 | at least 0.9 | ff_hot | open, out of reach |
| sampler_boost_flat, vgs change over the range | 2.8 % | at most 3 % | ff_hot | met |
| sampler_discharge_low and _high, gate minus vin as hold rises | -0.026 to 0.002 V | -0.25 to 0.1 V | every corner | met |
| sampler_fingers_off, margin before drv_en | 0.749 ns | at least 0 | ff_hot | met |
| sampler_finger_tau, finger 9 on 512 units | 0.267 ns | at most 0.3 ns | ss_cold | met |
| top_switch_tau | 1.66 ns | at most 5 ns | ss_cold | met |
| top_switch_leak, top near 0.07 and 1.52 V, at 1.6 and 1.98 V | 0.102 mV | at most 0.37 mV | ff_hot, 1.98 V | met |
| msb_trial_settle, to 1/4 LSB | 12.1 ns | at most 24 ns | ss_cold | met |
| park_bump | 0.281 V | at most 0.4 V | ss_cold | met |
| phase_separation | 1.48 ns | at least 1 ns | ff_hot | met |
| cmp_offset_systematic, no mismatch, loaded as in the converter | 0.023 mV | within 0.73 mV | ff_hot | met |
| cmp_offset_sigma, untrimmed, 40 seeds | 3.40 mV | at most 5 mV | ss_cold | met |

"Out of reach" marks a row that analysis and three recorded attempts in `doc/design_notes.md` show cannot be met within the architecture. The four planted faults are caught: a boot capacitor typed ten times too small in schematic and layout (ron_ratio 194.5 at ff_hot), a b9 finger wired to the b8 plate in the layout (LVS), the b8 plate of the cdac typed with 248 units for 256 (model SNDR 39.79 dB at ff_hot on the refitted model) and the MSB trial typed one place too far in the logic (84837 logic bench failures). The open rows and their causes are in `signoff/pending`, the failures met on the way and the attempts on the open rows in `doc/design_notes.md`, and the design review with the run that covers each case in `doc/design_review.rst`. Outside CI, `doc/crossings.md` holds each block's shortest bench at the crossings of the ranges, and `doc/sfdr_reltol.md` the sfdr figure at reltol 1e-5, both on earlier states of the design.

`.ci/run` prints its wall time and the CPU time of all that it ran. On a clean clone of a9c3433 it took 23 minutes and 97 CPU-minutes on 8 cores, against 30 minutes and 150 CPU-minutes, and ended with exit 0. An earlier clean-clone run, of b52b3c0, took 22 minutes and 94 CPU-minutes but lost one of the 40 comparator seeds to a preset narrower than its offset (design notes, Run time). The ramp, 11 minutes on one core, sets the wall time of the specification rows, and the model bench refitted at three corners under its fault, 11.4 minutes, that of the planted faults. The design notes (Run time) give each bench's cost at each corner and the changes that took the previous run's 42 to 55 minutes and 253 to 327 CPU-minutes down.

![the drawn sampler](doc/sampler_layout.png)

## Using it

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and its Icarus library, Icarus Verilog, xschem, Magic, netgen, the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) and the SKY130 kit under `$PDK_ROOT`, which this machine's image provides, and tcllib and gnuplot from Debian, which `tools/setup.sh` installs.

On a fresh machine:

```
make ramp     # builds the netlists and the logic, converts a slow ramp at typical, prints the codes
make test     # the measurement scripts' tcltest cases
```

`make ramp` takes about 12 minutes: signoff gives the bench one core, so the ramp's four segments run one after the other (11.7 minutes alone under `taskset -c 0,1`). `make test` takes about 10 seconds.

| target | does |
|---|---|
| `make all` | xschem netlists of the five leaf cells, the sampler's layout from Magic, and the logic compiled for d_cosim |
| `make ramp` | the main job: 32 conversions of a 0.02 to 1.48 V ramp at tt, as four segments side by side |
| `make test` | tcltest cases of the Tcl measurements, of the decks' own measures on passive circuits, of the model and its fit, and of the logic and flow report readers |
| `make signoff` | `signoff run` on both configurations, about 25 minutes on 8 cores |
| `make crossings` | each block's shortest bench at the crossings of the ranges, into `doc/crossings.md` |
| `make sfdr-reltol` | the sfdr bench at reltol 1e-4 and 1e-5, into `doc/sfdr_reltol.md` |
| `make layout-png` | `doc/sampler_layout.png` from the built layout, with KLayout's Python module |
| `make model-records` | the model fitted at tt, then a 16384-code spectrum and a 65536-conversion ramp histogram, nominal and with seed 7, into `build/model` |
| `make plots` | Ron and sfdr runs at every corner into `build/plots`, then the datasheet's PNGs from them and from `make model-records` |
| `make flow` | the OpenROAD flow of coiboot_sar into `build/flow` |
| `make generate` | rewrites the cdac schematic and the sfdr stand-in's code table from their scripts |
| `bash .ci/run` | what CI runs: set-up, build, `signoff run` on every configuration, pending, tests |

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | the leaf schematics and symbols: sampler, cdac, cdac_driver, comparator, phase_gen |
| `layout/` | `sampler.tcl`, the Magic script that draws the sampler |
| `spice/` | `coiboot_analog` and `coiboot`, hand-written |
| `rtl/` | `coiboot_sar`, the SAR logic |
| `model/` | coiboot_model, its fit and its decks, the long records, the logic bench and the reset test |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `benches/` | one ngspice deck a bench, the Tcl measurements they call, and the configurations of the records kept outside CI |
| `signoff/` | the converter's and the sampler's configurations, the copies of the locked limits, `pending` |
| `doc/` | datasheet and its plots, review table, design notes, crossings and reltol records |
| `tests/` | tcltest files, `cases/` written here, `faults/` the planted faults |
| `tools/` | set-up, the record scripts, the plot and layout picture scripts and the sfdr stand-in's code table script |

The cdac schematic is typed out by `xschem/cdac_gen.tcl` and the sfdr stand-in's code table `benches/lib/sfdr_codes.spice` by `tools/sfdr_codes.tcl`, and each says so. Every other schematic, deck, SPICE level and script is hand-written and edited as it stands.

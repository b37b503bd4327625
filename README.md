# coiboot

coiboot is a 10-bit, 1 MS/s successive-approximation ADC hard IP on SKY130 for on-die voltage and temperature telemetry. It converts 0 to 1.5 V against a 1.5 V reference, from a 1.6 to 1.98 V supply and -20 to 110 C. The input is sampled on the bottom plates of a binary MIM array through a clock-bootstrapped switch whose p-well is switched with the phase. While tracking, the p-well is tied to the input, so the on-resistance stays flat up to the reference. While holding, it is grounded, so no junction forward-biases as the drivers move the plates. The comparator compares the array's top plate with a second array whose bottom plates are grounded, so the top switch's charge and leakage and the comparator's kickback fall on both inputs alike.

```
            vcm ──┤top switch├──┬── top ─────────────┐
                                │                     │   ┌───────────┐ cmp_out ┌─────────────┐
 vin ─┬─ finger 9 ─ b9 ─┤512C├──┤                     ├──►│ StrongARM │────────►│ coiboot_sar │─► code[9:0]
      ├─ finger 8 ─ b8 ─┤256C├──┤                     │ ┌►│ + SR latch│         │ SystemVerilog│─► valid
      │   ...                   │                     │ │ └─────▲─────┘         │ (d_cosim)   │
      ├─ finger 0 ─ b0 ─┤ 1C ├──┤   reference array ──┼─┘ cmp_ref │ cmp_clk     └──────┬──────┘
      └─ finger d ─ bd ─┤ 1C ├──┘   (bottoms at vssa, │           │                    │ sample, park,
         ▲            ▲ b9..bd       own top switch)  │      ┌────┴─────┐              │ cmp_en, dac[9:0]
  sampler: boosted    cdac_driver x11                 │      │ phase_gen│◄── clk ──────┘
  gate, switched      (vref / vssa / off,             │      └──────────┘
  p-well              slow park to vref)  trk, hold, drv_en, park_d, trk_e
```

## Results

Every analog block is simulated as transistors and the logic runs in Icarus through d_cosim. No layout is drawn yet, so the two rows that the specification holds on extracted transistors are judged on the schematic and stay open. The verdict of `signoff run signoff/coiboot.toml` is SIGNOFF OPEN: every row that is not met, and every part not built yet, is listed in `signoff/pending`.

Figures are the worst over the corners that each row names (tt 1.8 V 27 C, ss_cold 1.6 V -20 C, ff_hot 1.98 V 110 C), from `signoff run signoff/coiboot.toml` in `.ci/run` on a clean clone (24 December 2026), all on the schematic.

| row | figure | limit | worst corner | from | status |
|---|---|---|---|---|---|
| convert_typical, slow ramp | 0.749 LSB | at most 1 LSB | tt | schematic | met |
| convert_corners, eight DC inputs | 8 of 8 | 8 | every corner | schematic | met |
| dc_accuracy, eight DC inputs | 1.167 LSB | at most 2 LSB | ff_hot | schematic | met |
| ron_ratio, 0.05 to 1.45 V | 1.034 | at most 1.3 (1.15 stretch) | ss_cold | schematic, held on extracted | met on the schematic, layout pending |
| sfdr, 468.75 kHz | 10.5 dB (69.4 at tt, 71.8 at ff_hot) | at least 66 dB | ss_cold | schematic, held on extracted | open |
| cmp_resolve, 40 seeds | 6.65 ns | at most 20 ns | ss_cold | schematic | met |
| cmp_noise, .noise estimate | 0.306 mV rms | at most 0.6 mV | ff_hot | schematic | met |
| power | 35.3 uW | at most 250 uW | tt | schematic | met |
| model_sndr, model_agreement | not built | 55 dB, 1 LSB | | model | open |
| logic_bench, logic_reset, flow | not built | 0 failures, 0 slack | | logic | open |

The project's own rows, from the budgets of the architecture:

| row | figure | limit | worst corner | status |
|---|---|---|---|---|
| tracking_top, top minus vcm after a full-scale step | 0.147 mV | at most 0.37 mV | ss_cold | met |
| tracking_finger, plate minus vin after a full-scale step | 0.013 mV | at most 0.37 mV | ss_cold | met |
| stress_pairs, worst terminal pair over vdda | 1.86 | at most 1 | ss_cold | open |
| stress_forward_bias | 0.288 V | at most 0.25 V | ss_cold | open |
| stress_top_low, headroom above -0.1 V | 0.165 V | at least 0 | tt | met |
| stress_top_high, headroom below vdda + 0.1 V | 0.101 V | at least 0 | ss_cold | met |
| stress_top_vcm, top within 0.4 V of vcm with the switch closed | 0.60 V | at most 0.4 V | ss_cold | open |
| sampler_boost_low and _high, boosted vgs over vdda | 0.900 | at least 0.9 | ff_hot | met |
| sampler_boost_flat, vgs change over the range | 1.9 % | at most 3 % | ff_hot | met |
| sampler_finger_tau, finger 9 on 512 units | 0.244 ns | at most 0.3 ns | ss_cold | met |
| top_switch_tau | 2.65 ns | at most 5 ns | ss_cold | met |
| top_switch_leak, over 750 ns | 0.346 mV | at most 0.37 mV | ff_hot | met |
| msb_trial_settle, to 1/4 LSB | 11.0 ns | at most 24 ns | ss_cold | met |
| park_bump | 0.605 V | at most 0.4 V | ss_cold | open |
| phase_separation | 1.46 ns | at least 1 ns | ff_hot | met |
| cmp_offset_systematic, no mismatch, loaded as in the converter | 0.085 mV | within 0.73 mV | ff_hot | met |

The open rows and their causes are in `signoff/pending`, the failures met on the way in `doc/design_notes.md`, and the design review with the run that covers each case in `doc/design_review.rst`. The sampler's boosted gate is not discharged before hold at high vin, which overstresses a finger and spoils the first trial at ss_cold. It is the next change to the design.

The first whole run took 36 minutes of wall time on 8 cores. CPU time of one run of each bench, each timed alone with `signoff sim` on this machine: ramp 36 min, dc8, sfdr and power about 7 min a corner, stress 6 min a corner, cdac 2.5 min a corner, tracking 2 min a corner, cmp_speed and cmp_offset 53 s a seed, phases 30 s, ron, sampler and cmp_noise under 15 s. That is about 160 CPU-minutes in all.

## Using it

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and its Icarus library, Icarus Verilog, xschem and the SKY130 kit under `$PDK_ROOT`, which this machine's image provides, and tcllib from Debian, which `tools/setup.sh` installs.

On a fresh machine:

```
make ramp     # builds the netlists and the logic, converts a slow ramp at typical, prints the codes
make test     # the measurement scripts' tcltest cases
```

| target | does |
|---|---|
| `make all` | xschem netlists of the five leaf cells and the logic compiled for d_cosim |
| `make ramp` | the main job: 32 conversions of a 0.02 to 1.48 V ramp at tt |
| `make test` | tcltest cases of the Tcl measurements |
| `make signoff` | `signoff run` on the whole configuration, about 36 minutes on 8 cores |
| `make generate` | rewrites the generated schematics and testbenches from their scripts |
| `bash .ci/run` | what CI runs: set-up, build, `signoff run` on every configuration, pending, tests |

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | the leaf schematics and symbols: sampler, cdac, cdac_driver, comparator, phase_gen |
| `spice/` | `coiboot_analog` and `coiboot`, hand-written |
| `rtl/` | `coiboot_sar`, the SAR logic |
| `benches/` | one ngspice deck a bench, and the Tcl measurements they call |
| `signoff/` | the configuration, the copy of the locked limits, `pending` |
| `doc/` | review table, design notes |
| `tests/` | tcltest files, `cases/` written here |
| `tools/` | set-up, and the scripts that type out generated schematics and testbenches |

The cdac schematic is typed out by `xschem/cdac_gen.tcl`. The sampler, comparator and phase_gen schematics and the ron, sampler and phases testbenches are typed out by the Python scripts in `tools/gen/`, and each says so in its first text. The cdac_driver schematic and every other deck, SPICE level and script are hand-written.

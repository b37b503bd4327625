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

The figures below are from the schematic (every analog block as transistors, the logic in Icarus through d_cosim). No layout is drawn yet, so the rows that the specification holds on extracted transistors are judged on the schematic and stay open. The verdict of `signoff run signoff/coiboot.toml` is SIGNOFF OPEN: every row that is not met, and every part not built yet, is listed in `signoff/pending`.

RESULTS_TABLE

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
| `make signoff` | `signoff run` on the whole configuration, about CI_WALL on 8 cores |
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

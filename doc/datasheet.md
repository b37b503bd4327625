# coiboot datasheet

coiboot is a 10-bit, 1 MS/s successive-approximation ADC for on-die voltage and temperature telemetry on SKY130. The input is sampled on the bottom plates of a binary MIM array through a clock-bootstrapped nfet_01v8 switch, split into one finger per plate, whose p-well is tied to the input while tracking and grounded while holding. The gate-source voltage and the threshold of the switch therefore stay fixed over the whole input range, and the on-resistance changes by under 5 % from 0.05 to 1.45 V. A StrongARM comparator compares the array's top plate with a reference array of the same size, so the top switch's charge and the comparator's kickback fall on both inputs alike. The SAR logic is synthesisable SystemVerilog on sky130_fd_sc_hd. There is no trim, so every figure here, the comparator offset included, is untrimmed.

```
            vcm ──┤top switch├──┬── top ─────────────┐
                                │                     │   ┌───────────┐ cmp_out ┌─────────────┐
 vin ─┬─ finger 9 ─ b9 ─┤512C├──┤                     ├──►│ StrongARM │────────►│ coiboot_sar │─► code[9:0]
      ├─ finger 8 ─ b8 ─┤256C├──┤                     │ ┌►│ + SR latch│         │ SystemVerilog│─► valid
      │   ...                   │                     │ │ └─────▲─────┘         │             │
      ├─ finger 0 ─ b0 ─┤ 1C ├──┤   reference array ──┼─┘ cmp_ref │ cmp_clk     └──────┬──────┘
      └─ finger d ─ bd ─┤ 1C ├──┘   (40 ohm from the  │           │                    │ sample, park,
         ▲            ▲ b9..bd       bottoms to vssa) │      ┌────┴─────┐              │ cmp_en, dac[9:0]
  sampler: boosted    cdac_driver x11                 │      │ phase_gen│◄── clk ──────┘
  gate, switched      (vref / vssa / off,             │      └──────────┘
  p-well              slow park to vref)  trk, hold, drv_en, park_d, trk_e
```

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vin | in | analog | input, 0 to 1.5 V |
| vref | in | analog | reference, 1.5 V; the array's plates are driven from it |
| vcm | in | analog | common mode, 0.8 V; decoupled inside by 16 pF |
| clk | in | vccd | 16 MHz clock; one conversion takes 16 cycles |
| rst_n | in | vccd | asynchronous reset, low active; released in step with clk |
| en | in | vccd | conversions run while high; low parks the converter |
| code[9:0] | out | vccd | the last code, held for 16 cycles |
| valid | out | vccd | high for the one cycle in which code changes |
| vdda | supply | | analog supply, 1.6 to 1.98 V |
| vccd | supply | | logic supply, at vdda in every bench |
| vssa | supply | | ground |

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| vdda, vccd | 1.6 | 1.8 | 1.98 | V |
| junction temperature | -20 | 27 | 110 | C |
| vin | 0 | | 1.5 | V |
| vref | | 1.5 | | V |
| vcm | | 0.8 | | V |
| clk | | 16 | | MHz |
| source impedance on vin, as in the benches | | 50 | | ohm |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 110 C, low resistors and capacitors). The vin source in every converter bench has 50 ohm, and vcm 1 kohm.

## Timing

The logic's state counter s advances on each rising edge of clk, and every output of the logic changes only on a rising edge.

| s | logic outputs | what happens |
|---|---|---|
| 0 to 3 | sample high | drv_en falls, then hold, then trk rises. The fingers and the top switch are on and the p-well is tied to vin for 250 ns less the edges |
| 4 | sample low, dac = 10'b10_0000_0000 | trk_e falls (the sampling instant, 1.75 ns after the edge at tt), then trk, then hold rises, then drv_en; the MSB trial settles |
| 5 to 14 | cmp_en high | the comparator evaluates in the low half of each cycle, bit 9 in s = 5 down to bit 0 in s = 14; each decision is captured on the next rising edge |
| 15 | park high | code updates and valid is high for this cycle; the top switch closes, then every plate is parked at vref |

Reset and en low hold the converter in the s = 15 state, so the boot capacitor charges before the first track. code is 0 and valid stays low until the first whole conversion after reset.

## Performance

Each figure is the worst over the corners that its row names. "Extracted" means the sampler extracted from its layout with the other blocks as schematics, "schematic" that every block is a schematic, and "model" that it comes from coiboot_model fitted at that corner. The figures come from the clean-clone CI run of commit a9c3433 on 25 December 2026 (`signoff run signoff/coiboot.toml`), and the model rows and the offset terms below from `signoff sim signoff/coiboot.toml model --corner CORNER` on this tree.

| row | figure | limit | worst corner | from |
|---|---|---|---|---|
| Ron ratio, 0.05 to 1.45 V | 1.045 (1.030 tt, 1.022 ff_hot) | at most 1.3, stretch 1.15 | ss_cold | extracted |
| SFDR, 468.75 kHz full scale | 70.63 dB (72.87 tt, 74.91 ff_hot) | at least 66 dB | ss_cold | extracted |
| slow ramp at typical, worst error over 32 conversions | 0.536 LSB | at most 1 LSB | tt | extracted |
| eight DC inputs converted | 8 of 8 | 8 | every corner | extracted |
| eight DC inputs, worst error | 0.367 LSB | at most 2 LSB | every corner | extracted |
| eight DC inputs, mean signed error | 0.000 LSB | within 0.25 LSB | every corner | extracted |
| decision time, 0.7 mV beyond offset, 40 seeds | 7.32 ns | at most 20 ns | ss_cold | schematic |
| comparator noise, .noise estimate | 0.306 mV rms (0.231 tt, 0.189 ss_cold) | at most 0.6 mV | ff_hot | schematic |
| power, vdda and vref, logic excluded | 29.09 uW | at most 250 uW | tt | extracted |
| SNDR near Nyquist, -1 dBFS, worst of nominal and 10 seeds | 58.81 dB (59.46 tt, 59.79 ss_cold) | at least 55 dB, stretch 58 dB | ff_hot | model |
| model against transistor codes, eight DC inputs, worst and mean | 0 LSB, 0.000 LSB | at most 1 LSB, within 0.25 LSB | every corner | model and extracted |
| logic bench failures | 0 of 3092 conversions | 0 | once | logic |
| unknown outputs after reset | 0 | 0 | once | logic |
| routing and antenna violations | 0 | 0 | once | flow |
| setup and hold slack, slow (ss 1.40 V 100 C), 5 % derate | 1.111 ns, 1.114 ns | at least 0 | slow | flow |
| setup and hold slack, fast (ff 1.95 V -40 C), 5 % derate | 4.032 ns, 0.291 ns | at least 0 | fast | flow |

The eight DC inputs, 0.05 + 0.2 k V, run on the transistors in the model bench, once a corner. The design's own rows, from the budgets of the architecture, are in the README with their figures. Four of them are not met: the top plate's settling against vcm at its source (0.631 mV against 0.37 mV at ss_cold), the worst terminal pair of any device (1.189 vdda at ss_cold), forward bias in the sampler's latch (0.481 V at ff_hot, for several nanoseconds) and the boost at vin 1.45 V (0.877 vdda against 0.9 at ff_hot). `signoff/pending` gives the cause of each.

## Offset

The converter has no trim. With no mismatch, each of the eight DC inputs converts to its ideal code at tt, ss_cold and ff_hot, so the mean signed error is 0.000 LSB and the worst 0.367 LSB, which is the quantization of those inputs. The model's fit at each corner gives what is left at the comparator's inputs:

| corner | top minus reference top after the switches open | comparator threshold as loaded |
|---|---|---|
| tt | -0.108 mV | +0.017 mV |
| ss_cold | -0.089 mV | +0.021 mV |
| ff_hot | -0.093 mV | +0.023 mV |

Added as the model adds them, the two terms read as an input about 0.12 mV (0.08 LSB) higher than it is, at every corner. That figure is arithmetic on the fit, not a separate simulation. The reference array's bottoms return to vssa through 40 ohm, which matches the path behind the main array's bottoms as the top switches open. With them grounded outright the converter read -0.125, +0.125 and -0.625 LSB on average at the three corners. With mismatch, the comparator's own offset dominates.

## Comparator offset

The offset is untrimmed. With no mismatch and the inputs loaded as in the converter it is 0.017 to 0.023 mV (row cmp_offset_systematic). Over 40 mismatch seeds its sigma is 3.40 mV at ss_cold (`cmp_speed`), about 2.3 LSB, so a part's codes can sit several LSB off the ideal transfer. The model's own 40 comparators, drawn by the kit's mismatch in one run, give 3.50, 3.76 and 3.91 mV at ss_cold, tt and ff_hot, and each of its ten seeds draws its offset from that sigma.

## Power

At tt, over eight conversions at 1 MS/s (the clean-clone CI run of a9c3433), vdda draws 13.58 uW (comparator, sampler, drivers, phase generator) and vref 15.51 uW (the array's search and its park), 29.09 uW in all. The logic's vccd is not counted.

## Curves

Ron of finger 9 against vin while tracking, at the three corners, extracted and schematic (`make plots`):

![Ron against vin](ron_vs_vin.png)

The sampled top plate near Nyquist at the three corners, from the sfdr bench's 64 frames (`make plots`):

![sampled spectrum](sfdr_spectrum.png)

The model's spectrum at -1 dBFS near Nyquist, 16384 codes of the nominal converter fitted at tt (`make model-records`):

![model spectrum](model_spectrum.png)

The model's DNL and INL from a ramp of 65536 conversions, 64 a code on average, with seed 7's capacitor mismatch and offset at tt (`make model-records`). The nominal converter, with the comparator's noise but no mismatch, gives 0.219 LSB of DNL and 0.193 LSB of INL over the same ramp, which is what noise alone leaves on a record of this length. The curves were made on this tree on 25 December 2026.

![model DNL and INL](model_linearity.png)

## Layout

Only the sampler is drawn (`layout/sampler.tcl`). It is DRC-clean, matches its schematic in netgen, and every converter bench simulates its extracted netlist (`signoff run signoff/sampler.toml`).

![the drawn sampler](sampler_layout.png)

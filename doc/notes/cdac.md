# Capacitor array and drivers: notes

The top switch is an nfet_01v8_lvt (W 60, L 0.25) in its own p-well inside a deep n-well at vdda, in parallel with a pfet_01v8 (W 80, L 0.2), and has no dummy. The well is tied to vcm while the switch is closed and grounded while it is open. Three local inverters open the pfet first, then the nfet, then the well ground. The drivers are unchanged. Each note below is a failure met while mending the park bump, the switch's leakage and the SFDR, with its cause, the fix or the reason it was dropped, and the run that gave its figures.

Hand decks are DC sweeps of single switch devices, the cdac bench's first 150 ns (park of code 0 with the switch closed, vcm fed from 1 kohm and 11 plates, reference array on vcm and trk_e) and the dc8 deck's first conversion, run with `ngspice -b` under the kit's combined models at the corner named. The block figures come from `signoff sim signoff/coiboot.toml cdac --corner CORNER`. The leakage figures come from benches/top_leak.sp, run as `signoff sim CONFIG top_leak --corner CORNER --at vdd=1.6,1.98` with a copy of the configuration that lists that bench.

## Park bump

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

## Top switch leakage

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

## Converter offset

- **dc8 at ff_hot missed with the first version of the new switch.** With both halves driven straight from trk_e and its inverter, as before, `signoff sim signoff/coiboot.toml dc8 --corner ff_hot` read 2.37 LSB, every code 1.0 to 1.2 LSB lower than the first cut, which reads 1.17 LSB in the same working tree. In a hand deck of the first conversion, top stood 2.27 mV above the reference array's top just before the fingers opened, against 0.64 mV with the first cut. The pfet, now ten times its old gate area, opened last, and trk_e fell in about 0.5 ns under twice its old load. The charge that the last device to open leaves on top divides differently in the two arrays, because this array's bottoms reach vin through the fingers and 50 ohm while the reference array's bottoms are grounded.
- **Fix.** The pfet now opens one inverter ahead of the nfet, so its charge returns to vcm through the nfet, and the nfet's gate falls in about 0.1 ns through a 12 um pull-down. The same hand deck then reads 0.69 mV. With 2 um it read 1.14 mV, with 6 um 0.84 mV, and with 0.5 um at L 0.5 4.98 mV. dc8 then reads 1.23 LSB at ff_hot and 0.70 LSB at tt, the figure that the design notes record for the first cut at tt.

## Stress at ss_cold

- `signoff sim signoff/coiboot.toml stress --corner ss_cold` reads top_vcm_closed_v 0.406 V (0.60 V with the first cut), but at 22.3 ns, when the top switch first closes after power-up and top starts from its operating point 0.40 V below vcm. The same deck with one more measure from 100 ns reads 0.279 V, at 1.16 us, the park after the first conversion.
- No junction of either array is forward biased by more than 0.10 V, and the switch well's junctions by no more than 0.04 V.

## Costs

- The first trial takes top to 1.502 V at tt, against 1.518 V in the first cut's bench, which had a smaller comparator stand-in and a smaller switch. The decision at top = vcm does not depend on that attenuation, but its dependence on the level does set the SFDR (see below).
- The opening step on top is -3.6, 0.9 and -8.0 mV at tt, ss_cold and ff_hot without the dummy (2.5 to 3.8 mV with it, 2.3 to 8.1 mV in the first cut). The reference array carries the same switch and well, so the step is common to both comparator inputs.
- trk_e now drives only the first inverter, about 8 fF per array against 33 fF before, read as the charge drawn by a 0 to 1.8 V step at tt. The top switch opens about two inverter delays after trk_e falls.

## SFDR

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

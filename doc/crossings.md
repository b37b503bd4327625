# Crossings

Each block's shortest bench at the crossings of the specification's ranges, with the sampler extracted from its layout and every other block on the schematic (the status column of each table reads "on the schematic" for every row). Made by `make crossings` (`tclsh tools/crossings.tcl`), which runs `signoff sim benches/crossings.toml BENCH --corner CORNER` for each pair below. The corners are defined in benches/crossings.toml.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.6 V | 110 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |
| ff_hot_low | ff | 1.6 V | 110 C | low |
| ss_passives_low | ss | 1.6 V | -20 C | low |
| ff_passives_high | ff | 1.98 V | 110 C | high |

## sampler

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| boosted gate-source voltage over vdda, vin 0.05 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.92124 |  | ss_hot | 0.92124 | 0.92124 | met on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.89691 |  | ss_hot | 0.89691 | 0.89691 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (extracted sampler, other blocks on the schematic) | at most 0.03 | 0.026412 |  | ss_hot | 0.026412 | 0.026412 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | -0.0018797 | V | ss_hot | -0.0018797 | -0.0018797 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | -0.042899 | V | ss_hot | -0.042899 | -0.042899 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (extracted sampler, other blocks on the schematic) | at least 0 | 2.055 | ns | ss_hot | 2.055 | 2.055 | met on the schematic |
| time constant of finger 9 on its 512 units (extracted sampler, other blocks on the schematic) | at most 0.3 | 0.337 | ns | ss_hot | 0.337 | 0.337 | missed on the schematic |
| boosted gate-source voltage over vdda, vin 0.05 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.90551 |  | ff_cold | 0.90551 | 0.90551 | met on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.88074 |  | ff_cold | 0.88074 | 0.88074 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (extracted sampler, other blocks on the schematic) | at most 0.03 | 0.027349 |  | ff_cold | 0.027349 | 0.027349 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | -0.0022196 | V | ff_cold | -0.0022196 | -0.0022196 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | 0.024725 | V | ff_cold | 0.024725 | 0.024725 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (extracted sampler, other blocks on the schematic) | at least 0 | 0.376 | ns | ff_cold | 0.376 | 0.376 | met on the schematic |
| time constant of finger 9 on its 512 units (extracted sampler, other blocks on the schematic) | at most 0.3 | 0.148 | ns | ff_cold | 0.148 | 0.148 | met on the schematic |
| boosted gate-source voltage over vdda, vin 0.05 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.90194 |  | ff_hot_low | 0.90194 | 0.90194 | met on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.87118 |  | ff_hot_low | 0.87118 | 0.87118 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (extracted sampler, other blocks on the schematic) | at most 0.03 | 0.034101 |  | ff_hot_low | 0.034101 | 0.034101 | missed on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | -0.0011566 | V | ff_hot_low | -0.0011566 | -0.0011566 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | -0.038781 | V | ff_hot_low | -0.038781 | -0.038781 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (extracted sampler, other blocks on the schematic) | at least 0 | 0.969 | ns | ff_hot_low | 0.969 | 0.969 | met on the schematic |
| time constant of finger 9 on its 512 units (extracted sampler, other blocks on the schematic) | at most 0.3 | 0.235 | ns | ff_hot_low | 0.235 | 0.235 | met on the schematic |
| boosted gate-source voltage over vdda, vin 0.05 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.90838 |  | ss_passives_low | 0.90838 | 0.90838 | met on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.87826 |  | ss_passives_low | 0.87826 | 0.87826 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (extracted sampler, other blocks on the schematic) | at most 0.03 | 0.033151 |  | ss_passives_low | 0.033151 | 0.033151 | missed on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | -0.0058308 | V | ss_passives_low | -0.0058308 | -0.0058308 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | 0.020649 | V | ss_passives_low | 0.020649 | 0.020649 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (extracted sampler, other blocks on the schematic) | at least 0 | 0.996 | ns | ss_passives_low | 0.996 | 0.996 | met on the schematic |
| time constant of finger 9 on its 512 units (extracted sampler, other blocks on the schematic) | at most 0.3 | 0.204 | ns | ss_passives_low | 0.204 | 0.204 | met on the schematic |
| boosted gate-source voltage over vdda, vin 0.05 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.92012 |  | ff_passives_high | 0.92012 | 0.92012 | met on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (extracted sampler, other blocks on the schematic) | at least 0.9 | 0.89994 |  | ff_passives_high | 0.89994 | 0.89994 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (extracted sampler, other blocks on the schematic) | at most 0.03 | 0.021936 |  | ff_passives_high | 0.021936 | 0.021936 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | -0.00020337 | V | ff_passives_high | -0.00020337 | -0.00020337 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (extracted sampler, other blocks on the schematic) | at least -0.25, at most 0.1 | -0.029059 | V | ff_passives_high | -0.029059 | -0.029059 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (extracted sampler, other blocks on the schematic) | at least 0 | 1.138 | ns | ff_passives_high | 1.138 | 1.138 | met on the schematic |
| time constant of finger 9 on its 512 units (extracted sampler, other blocks on the schematic) | at most 0.3 | 0.26 | ns | ff_passives_high | 0.26 | 0.26 | met on the schematic |

## ron

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.0403 |  | ss_hot | 1.0403 | 1.0403 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.0403 |  | ss_hot | 1.0403 | 1.0403 | met on the schematic (stretch) |
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.0137 |  | ff_cold | 1.0137 | 1.0137 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.0137 |  | ff_cold | 1.0137 | 1.0137 | met on the schematic (stretch) |
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.0464 |  | ff_hot_low | 1.0464 | 1.0464 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.0464 |  | ff_hot_low | 1.0464 | 1.0464 | met on the schematic (stretch) |
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.056 |  | ss_passives_low | 1.056 | 1.056 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.056 |  | ss_passives_low | 1.056 | 1.056 | met on the schematic (stretch) |
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.0171 |  | ff_passives_high | 1.0171 | 1.0171 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.0171 |  | ff_passives_high | 1.0171 | 1.0171 | met on the schematic (stretch) |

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
| boosted gate-source voltage over vdda, vin 0.05 V (schematic transistors) | at least 0.9 | 0.91951 |  | ss_hot | 0.91951 | 0.91951 | met on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (schematic transistors) | at least 0.9 | 0.89063 |  | ss_hot | 0.89063 | 0.89063 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (schematic transistors) | at most 0.03 | 0.031413 |  | ss_hot | 0.031413 | 0.031413 | missed on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | -0.0012366 | V | ss_hot | -0.0012366 | -0.0012366 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | -0.073564 | V | ss_hot | -0.073564 | -0.073564 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (schematic transistors) | at least 0 | 0.584 | ns | ss_hot | 0.584 | 0.584 | met on the schematic |
| time constant of finger 9 on its 512 units (schematic transistors) | at most 0.3 | 0.296 | ns | ss_hot | 0.296 | 0.296 | met on the schematic |
| boosted gate-source voltage over vdda, vin 0.05 V (schematic transistors) | at least 0.9 | 0.8986 |  | ff_cold | 0.8986 | 0.8986 | missed on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (schematic transistors) | at least 0.9 | 0.86886 |  | ff_cold | 0.86886 | 0.86886 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (schematic transistors) | at most 0.03 | 0.0331 |  | ff_cold | 0.0331 | 0.0331 | missed on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | -0.0046264 | V | ff_cold | -0.0046264 | -0.0046264 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | -0.019441 | V | ff_cold | -0.019441 | -0.019441 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (schematic transistors) | at least 0 | -0.22 | ns | ff_cold | -0.22 | -0.22 | missed on the schematic |
| time constant of finger 9 on its 512 units (schematic transistors) | at most 0.3 | 0.127 | ns | ff_cold | 0.127 | 0.127 | met on the schematic |
| boosted gate-source voltage over vdda, vin 0.05 V (schematic transistors) | at least 0.9 | 0.89674 |  | ff_hot_low | 0.89674 | 0.89674 | missed on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (schematic transistors) | at least 0.9 | 0.85984 |  | ff_hot_low | 0.85984 | 0.85984 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (schematic transistors) | at most 0.03 | 0.041155 |  | ff_hot_low | 0.041155 | 0.041155 | missed on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | -0.00095756 | V | ff_hot_low | -0.00095756 | -0.00095756 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | -0.064638 | V | ff_hot_low | -0.064638 | -0.064638 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (schematic transistors) | at least 0 | -0.075 | ns | ff_hot_low | -0.075 | -0.075 | missed on the schematic |
| time constant of finger 9 on its 512 units (schematic transistors) | at most 0.3 | 0.232 | ns | ff_hot_low | 0.232 | 0.232 | met on the schematic |
| boosted gate-source voltage over vdda, vin 0.05 V (schematic transistors) | at least 0.9 | 0.90751 |  | ss_passives_low | 0.90751 | 0.90751 | met on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (schematic transistors) | at least 0.9 | 0.87183 |  | ss_passives_low | 0.87183 | 0.87183 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (schematic transistors) | at most 0.03 | 0.039321 |  | ss_passives_low | 0.039321 | 0.039321 | missed on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | -0.012035 | V | ss_passives_low | -0.012035 | -0.012035 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | 0.0094229 | V | ss_passives_low | 0.0094229 | 0.0094229 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (schematic transistors) | at least 0 | -0.035 | ns | ss_passives_low | -0.035 | -0.035 | missed on the schematic |
| time constant of finger 9 on its 512 units (schematic transistors) | at most 0.3 | 0.184 | ns | ss_passives_low | 0.184 | 0.184 | met on the schematic |
| boosted gate-source voltage over vdda, vin 0.05 V (schematic transistors) | at least 0.9 | 0.91373 |  | ff_passives_high | 0.91373 | 0.91373 | met on the schematic |
| boosted gate-source voltage over vdda, vin 1.45 V (schematic transistors) | at least 0.9 | 0.88911 |  | ff_passives_high | 0.88911 | 0.88911 | missed on the schematic |
| change of the boosted gate-source voltage from vin 0.05 to 1.45 V, as a fraction (schematic transistors) | at most 0.03 | 0.02695 |  | ff_passives_high | 0.02695 | 0.02695 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 0.05 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | -0.001003 | V | ff_passives_high | -0.001003 | -0.001003 | met on the schematic |
| boosted gate minus vin as hold crosses vdda/2, vin 1.45 V, phases from phase_gen (schematic transistors) | at least -0.25, at most 0.1 | -0.060423 | V | ff_passives_high | -0.060423 | -0.060423 | met on the schematic |
| gate below 0.1 V ahead of drv_en crossing vdda/2, worst of vin 0.05 and 1.45 V (schematic transistors) | at least 0 | 0.124 | ns | ff_passives_high | 0.124 | 0.124 | met on the schematic |
| time constant of finger 9 on its 512 units (schematic transistors) | at most 0.3 | 0.257 | ns | ff_passives_high | 0.257 | 0.257 | met on the schematic |

## ron

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.05 |  | ss_hot | 1.05 | 1.05 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.05 |  | ss_hot | 1.05 | 1.05 | met on the schematic (stretch) |
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.0319 |  | ff_cold | 1.0319 | 1.0319 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.0319 |  | ff_cold | 1.0319 | 1.0319 | met on the schematic (stretch) |
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.0567 |  | ff_hot_low | 1.0567 | 1.0567 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.0567 |  | ff_hot_low | 1.0567 | 1.0567 | met on the schematic (stretch) |
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.0681 |  | ss_passives_low | 1.0681 | 1.0681 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.0681 |  | ss_passives_low | 1.0681 | 1.0681 | met on the schematic (stretch) |
| on-resistance, maximum over minimum, 0.05 to 1.45 V while tracking (extracted transistors) | at most 1.3 | 1.0201 |  | ff_passives_high | 1.0201 | 1.0201 | met on the schematic |
| on-resistance ratio, stretch (extracted transistors) | at most 1.15 | 1.0201 |  | ff_passives_high | 1.0201 | 1.0201 | met on the schematic (stretch) |

## cdac

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top switch settling time constant on the array (schematic transistors) | at most 5 | 2.8825 | ns | ss_hot | 2.8825 | 2.8825 | met on the schematic |
| top plate within 1/4 LSB of its final value after the MSB trial edge (schematic transistors) | at most 24 | 17.396 | ns | ss_hot | 17.396 | 17.396 | met on the schematic |
| top plate above vcm while code 0 is parked with the top switch closed (schematic transistors) | at most 0.4 | 0.16633 | V | ss_hot | 0.16633 | 0.16633 | met on the schematic |
| top switch settling time constant on the array (schematic transistors) | at most 5 | 0.8806 | ns | ff_cold | 0.8806 | 0.8806 | met on the schematic |
| top plate within 1/4 LSB of its final value after the MSB trial edge (schematic transistors) | at most 24 | 6.1358 | ns | ff_cold | 6.1358 | 6.1358 | met on the schematic |
| top plate above vcm while code 0 is parked with the top switch closed (schematic transistors) | at most 0.4 | 0.013192 | V | ff_cold | 0.013192 | 0.013192 | met on the schematic |
| top switch settling time constant on the array (schematic transistors) | at most 5 | 1.3809 | ns | ff_hot_low | 1.3809 | 1.3809 | met on the schematic |
| top plate within 1/4 LSB of its final value after the MSB trial edge (schematic transistors) | at most 24 | 8.4292 | ns | ff_hot_low | 8.4292 | 8.4292 | met on the schematic |
| top plate above vcm while code 0 is parked with the top switch closed (schematic transistors) | at most 0.4 | 0.10815 | V | ff_hot_low | 0.10815 | 0.10815 | met on the schematic |
| top switch settling time constant on the array (schematic transistors) | at most 5 | 1.4018 | ns | ss_passives_low | 1.4018 | 1.4018 | met on the schematic |
| top plate within 1/4 LSB of its final value after the MSB trial edge (schematic transistors) | at most 24 | 7.191 | ns | ss_passives_low | 7.191 | 7.191 | met on the schematic |
| top plate above vcm while code 0 is parked with the top switch closed (schematic transistors) | at most 0.4 | 0.27339 | V | ss_passives_low | 0.27339 | 0.27339 | met on the schematic |
| top switch settling time constant on the array (schematic transistors) | at most 5 | 1.6868 | ns | ff_passives_high | 1.6868 | 1.6868 | met on the schematic |
| top plate within 1/4 LSB of its final value after the MSB trial edge (schematic transistors) | at most 24 | 10.171 | ns | ff_passives_high | 10.171 | 10.171 | met on the schematic |
| top plate above vcm while code 0 is parked with the top switch closed (schematic transistors) | at most 0.4 | 0.03283 | V | ff_passives_high | 0.03283 | 0.03283 | met on the schematic |

## top_leak

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top plate drift over 750 ns with the top switch open, top near 0.07 V and near 1.52 V, at 1.6 and 1.98 V (schematic transistors) | at most 0.37 | 0.01646 | mV | ss_hot vdd=1.98 | 0.01055 | 0.01646 | met on the schematic |
| top plate drift over 750 ns with the top switch open, top near 0.07 V and near 1.52 V, at 1.6 and 1.98 V (schematic transistors) | at most 0.37 | 0.00479 | mV | ff_cold vdd=1.6 | 0.004166 | 0.00479 | met on the schematic |
| top plate drift over 750 ns with the top switch open, top near 0.07 V and near 1.52 V, at 1.6 and 1.98 V (schematic transistors) | at most 0.37 | 0.11038 | mV | ff_hot_low vdd=1.98 | 0.08427 | 0.11038 | met on the schematic |
| top plate drift over 750 ns with the top switch open, top near 0.07 V and near 1.52 V, at 1.6 and 1.98 V (schematic transistors) | at most 0.37 | 0.02067 | mV | ss_passives_low vdd=1.98 | 0.00676 | 0.02067 | met on the schematic |
| top plate drift over 750 ns with the top switch open, top near 0.07 V and near 1.52 V, at 1.6 and 1.98 V (schematic transistors) | at most 0.37 | 0.0725 | mV | ff_passives_high vdd=1.98 | 0.06086 | 0.0725 | met on the schematic |

## cmp_noise

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise, an estimate from .noise (schematic transistors) | at most 0.6 | 0.25624 | mV | ss_hot | 0.25624 | 0.25624 | met on the schematic |
| input-referred noise, an estimate from .noise (schematic transistors) | at most 0.6 | 0.22334 | mV | ff_cold | 0.22334 | 0.22334 | met on the schematic |
| input-referred noise, an estimate from .noise (schematic transistors) | at most 0.6 | 0.30244 | mV | ff_hot_low | 0.30244 | 0.30244 | met on the schematic |
| input-referred noise, an estimate from .noise (schematic transistors) | at most 0.6 | 0.20193 | mV | ss_passives_low | 0.20193 | 0.20193 | met on the schematic |
| input-referred noise, an estimate from .noise (schematic transistors) | at most 0.6 | 0.27734 | mV | ff_passives_high | 0.27734 | 0.27734 | met on the schematic |

## cmp_offset

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset with no mismatch, inputs loaded as in the converter, 1/2 LSB (schematic transistors) | at least -0.73, at most 0.73 | 0.0763 | mV | ss_hot | 0.0763 | 0.0763 | met on the schematic |
| comparator offset with no mismatch, inputs loaded as in the converter, 1/2 LSB (schematic transistors) | at least -0.73, at most 0.73 | 0.0268 | mV | ff_cold | 0.0268 | 0.0268 | met on the schematic |
| comparator offset with no mismatch, inputs loaded as in the converter, 1/2 LSB (schematic transistors) | at least -0.73, at most 0.73 | 0.1295 | mV | ff_hot_low | 0.1295 | 0.1295 | met on the schematic |
| comparator offset with no mismatch, inputs loaded as in the converter, 1/2 LSB (schematic transistors) | at least -0.73, at most 0.73 | 0.0431 | mV | ss_passives_low | 0.0431 | 0.0431 | met on the schematic |
| comparator offset with no mismatch, inputs loaded as in the converter, 1/2 LSB (schematic transistors) | at least -0.73, at most 0.73 | 0.0293 | mV | ff_passives_high | 0.0293 | 0.0293 | met on the schematic |

## phases

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least separation of any two phases that must not overlap (schematic transistors) | at least 1 | 3.7621 | ns | ss_hot | 3.7621 | 3.7621 | met on the schematic |
| least separation of any two phases that must not overlap (schematic transistors) | at least 1 | 1.2741 | ns | ff_cold | 1.2741 | 1.2741 | met on the schematic |
| least separation of any two phases that must not overlap (schematic transistors) | at least 1 | 2.2292 | ns | ff_hot_low | 2.2292 | 2.2292 | met on the schematic |
| least separation of any two phases that must not overlap (schematic transistors) | at least 1 | 2.7448 | ns | ss_passives_low | 2.7448 | 2.7448 | met on the schematic |
| least separation of any two phases that must not overlap (schematic transistors) | at least 1 | 1.8138 | ns | ff_passives_high | 1.8138 | 1.8138 | met on the schematic |

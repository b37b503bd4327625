# Sampler notes

These notes record the failures met while the boosted gate was given a discharge referred to the boot capacitor. Figures come from `signoff sim signoff/coiboot.toml sampler --corner CORNER` on the schematic unless a note names another bench.

## Discharge before hold

The switch is now held by a small latch that floats on the boot capacitor. Its output pgate drives both the ramp pfet and the discharge nfet, so the ramp is off whenever the discharge is on. A 6 x 6 um MIM from a local inverter of trk (kick) lifts pgate as trk falls, and the latch completes the step to the top plate. MNdis then pulls the gate to cbot with vdda of drive at every vin. A return switch (MNret and MPret1, MPret2), on only between trk falling and hold rising, holds cbot at vin meanwhile, so the gate's charge ends on vin. The gap signal comes from a set-reset window (win) that trk sets and hold clears.

- **Gate drive from vdda.** The first cut drove the discharge device to vdda, which leaves about 0.15 V of drive at vin 1.45 V and 1.6 V. pgate is now switched to the top plate, so the drive is vdda at every vin.
- **Kicked node that did not follow the plates.** With only a capacitor on pgate, pgate stayed up when hold grounded cbot, 2.7 V above cbot and 0.8 V above the top plate at tt. A latch now ties pgate to a plate at every instant, and the kick only has to flip it.
- **Keeper against the kick.** A keeper strong enough to follow the plates at hold (about 2 V/ns) also pulled pgate back up before a kick at track start could flip the latch. The latch now has a second node (pgq), and MNon lifts it as trk rises while the plates still sit at 0 V. MPpgup then turns off, whatever its size.
- **Cbot lifted before the track.** When the return switch was gated by hold alone, it also lifted cbot to vin between hold falling and trk rising. pgate then lagged the plates and was later kicked below the p-well. The switch is now on only in the gap.
- **Boot capacitor lost to leakage at ff_hot.** Plain pfets across the latch (vdda from source to drain while tracking) drained 160 nA from the top plate at 110 C, and the boost fell to 0.875 vdda at vin 1.45 V. MPpgup and MPpgq are now pfet_01v8_hvt, and the boot plates grew to 17.3 um, which gives 0.906.
- **Latch powered up switched on.** The first DC point at ss_cold left the latch in its tracking state during reset, with the gate at the top plate in hold. MPinit pulls pgate to vdda while hold is high, so every hold ends with the switch off.
- **Gate route capacitor.** The 10 fF estimate for the gate route went to vssa, which puts vin + vdda across that capacitor while tracking. It now goes to the p-well, under which the route runs.

## Open

The stress bench (`signoff sim signoff/coiboot.toml stress --corner CORNER`) still sees transient overstress in the latch, each for under 1 ns. The worst sampler pairs at ss_cold are listed below.

- At trk falling, MNon's gate (trk) falls while pgq is still at the top plate (3.07 V, 1.92 vdda). A gate signal that falls after pgq, such as a delayed copy of trk held by a small MIM, removes it.
- At hold rising, MPinit's gate (hold_n) falls before the top plate does (2.75 V from gate to well). A delayed copy of hold_n does the same there.
- At hold rising, the p-well falls before the plates, so the latch nfets in it see pgate over the grounded well (1.73 V). Those nfets (MNdis, MNpgdn, MNpgq, MNon) can go into a second p-well tied to cbot.

A trial of all three at tt brought the worst sampler pair to 1.12 vdda but left the boost at 0.89 vdda and cbot 0.2 V below ground at track start, and was not kept. The sampler's worst junction in the stress bench is 0.21 to 0.24 V (finger 7, p-well over b7 as the drivers take the plates), inside the bound but close to it.

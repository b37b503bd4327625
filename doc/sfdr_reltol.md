# SFDR at two tolerances

The sfdr bench at tt, with the sampler extracted from its layout and the other blocks on the schematic, with the configuration's reltol of 1e-4 and with reltol 1e-5. Made by `make sfdr-reltol` (`tclsh tools/sfdr_reltol.tcl tt`), which runs `signoff sim benches/sfdr_reltol.toml sfdr` and `... sfdr_fine --corner tt`.

| reltol | sfdr_db |
|---|---|
| 1e-4 | 72.94 |
| 1e-5 | 73.09 |

The figure moves by 0.15 dB, within the 1 dB that the architecture allows.

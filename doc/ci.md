# CI time

`make test` runs nine steps in order. The table gives the wall time of each, measured on 2026-12-20 in two clean clones of commit 0ce5d83, with each step started as its own `make` target in the order that `make test` runs them, once on all eight cores and once under `taskset -c 0,1`.

| Step | Make target | 8 cores | 2 cores |
|---|---|---|---|
| tcltest suite (380 tests, 18 of them in Magic sessions) | `test-tcl` | 45.1 s | 44.6 s |
| ten cells in Magic | `cells` | 7.8 s | 7.3 s |
| extraction by `signoff extract` | `extract` | 2.8 s | 5.0 s |
| characterisation, twelve decks | `char` | 228.7 s | 590.0 s |
| LEF, CDL, Verilog and area report | `views` | 0.4 s | 0.3 s |
| the kit's inverter against the kit's Liberty | `reference` | 5.8 s | 5.7 s |
| the tile in Icarus Verilog | `tile` | 0.2 s | 0.2 s |
| routed test block in ORFS, with OpenSTA at typ and slow | `block` | 63.1 s | 76.7 s |
| `signoff run signoff/wo.toml` | `signoff` | 207.6 s | 268.4 s |
| Total | `test` | 561.5 s | 998.2 s |

Characterisation is the largest step. `make char` runs one ngspice session for each cell and corner, as many at a time as there are cores, so its wall time on eight cores is that of the longest deck.

| Deck | Transients | 8 cores | 2 cores |
|---|---|---|---|
| cfglatch_1 typ | 757 | 157 s | 144 s |
| cfglatch_1 slow | 754 | 153 s | 175 s |
| cfgmux4_1 typ | 880 | 136 s | 124 s |
| cfgmux4_1 slow | 880 | 131 s | 141 s |
| cfgsff_1 typ | 510 | 227 s | 248 s |
| cfgsff_1 slow | 507 | 210 s | 214 s |
| cfgmux2_1 typ | 245 | 23 s | 20 s |
| cfgmux2_1 slow | 245 | 21 s | 22 s |
| inv_1 typ | 52 | 1 s | 1 s |
| inv_1 slow | 52 | 2 s | 2 s |
| tie_1 typ | 1 | 0 s | 0 s |
| tie_1 slow | 1 | 0 s | 0 s |

A deck's time is from its start-up file to its last result, to the second. The twelve decks took 1,061 s of core time in the eight-core run and 1,091 s in the two-core run, 17.7 and 18.2 core-minutes. The plan's characterisation budget allows the three central cells 3,706 transients and 21 core-minutes at both corners together, and their decks run 4,288 transients in 16.9 and 17.4 core-minutes. It allows cfgmux2_1, inv_1, buf_1 and buf_4 300 transients a deck and 4 core-minutes together, and the decks of cfgmux2_1 and inv_1 run 245 and 52 transients in 0.8 core-minutes at both corners. tie_1 has no arc, and its deck is one leakage state. cfgsff_1 takes the longest for its count, because each of its constraint runs writes the chain state first and every slot of that run is widened by the whole bracket.

The constraint search of commit e4439f9 was timed against the bisection before it in one run on eight cores, with the old and new deck of each cell and corner started together and six decks at a time. The cfgmux4_1 decks have no constraint and are the same in both, so their difference shows the noise of the run.

| Deck | Bisection, transients | Search, transients | Bisection, core time | Search, core time |
|---|---|---|---|---|
| cfglatch_1 typ | 1,011 | 757 | 180.4 s | 146.9 s |
| cfglatch_1 slow | 1,011 | 754 | 206.0 s | 179.2 s |
| cfgmux4_1 typ | 880 | 880 | 147.6 s | 141.8 s |
| cfgmux4_1 slow | 880 | 880 | 129.0 s | 135.0 s |
| cfgsff_1 typ | 756 | 510 | 325.6 s | 223.5 s |
| cfgsff_1 slow | 756 | 507 | 309.2 s | 193.4 s |
| Total | 5,294 | 4,288 | 1,297.9 s | 1,019.8 s |

Deck times on this machine vary from run to run by more than the difference between the two cfgmux4_1 decks. Earlier on 2026-12-20 the bisection decks took 1,145 s of core time on eight cores.

The block step is one ORFS run of every stage and two OpenSTA runs. The sign-off step is led by its faults check, which builds the routed block again in a copy with the wide_followpins fault and the cells again with each cell fault. The whole run is far inside the 60 minutes that CI allows.

`make study` is not part of `make test`. It took 73 s on eight cores on 2026-12-19, most of it in the kit's DRC deck on three study layouts.

# CI time

`make test` runs nine steps in order. The table gives the wall time of each, measured on 2026-12-21 in two clean clones of commit a6753a9, with each step started as its own `make` target in the order that `make test` runs them, once on all eight cores and once under `taskset -c 0,1`. Other work ran on the remaining six cores during the two-core run, so its times may be a little high.

| Step | Make target | 8 cores | 2 cores |
|---|---|---|---|
| tcltest suite (442 tests, 20 of them in Magic sessions) | `test-tcl` | 59.4 s | 66.4 s |
| thirteen cells in Magic | `cells` | 14.7 s | 15.0 s |
| extraction by `signoff extract` | `extract` | 3.1 s | 7.3 s |
| characterisation, eighteen decks | `char` | 226.1 s | 720.8 s |
| LEF, CDL, Verilog and area report | `views` | 0.3 s | 0.4 s |
| the kit's inverter against the kit's Liberty | `reference` | 6.0 s | 7.4 s |
| the tile in Icarus Verilog | `tile` | 0.2 s | 0.3 s |
| routed test block in ORFS with its netlist check, and OpenSTA at typ and slow | `block` | 73.7 s | 89.1 s |
| `signoff run signoff/wo.toml`, then `signoff run signoff/cfgpor.toml` | `signoff` | 417.4 s | 588.4 s |
| Total | `test` | 800.9 s | 1,495.2 s |

The clean clone of a6753a9 passed `.ci/run` with an empty HOME in 805 s on eight cores. Every step stays within its allowance in core-minutes: characterisation took 24.0 of 30 on two cores, the block 3.0 of 8 and the two sign-off runs 19.6 of 40.

The sign-off step grew from 228.3 s to 417.4 s on eight cores with cfgpor_1. Its faults check took 346 s of that, most of it in the copy of the block with the wide_followpins fault. That copy now routes the larger tile, and its detailed router runs its eight iterations without converging. The checks of signoff/cfgpor.toml took 24 s between them on eight cores, 15 s of it in drc and 7 s in spec, whose benches ran the DC sweep and both ramps at nine corners (27 runs).

Characterisation is the largest step. `make char` runs one ngspice session for each cell and corner, as many at a time as there are cores, so its wall time on eight cores is that of the longest deck.

| Deck | Transients | 8 cores | 2 cores |
|---|---|---|---|
| cfglatch_1 typ | 757 | 164 s | 206 s |
| cfglatch_1 slow | 754 | 160 s | 201 s |
| cfgmux4_1 typ | 880 | 136 s | 173 s |
| cfgmux4_1 slow | 880 | 138 s | 163 s |
| cfgsff_1 typ | 510 | 224 s | 285 s |
| cfgsff_1 slow | 507 | 208 s | 256 s |
| cfgmux2_1 typ | 245 | 21 s | 28 s |
| cfgmux2_1 slow | 245 | 22 s | 28 s |
| inv_1 typ | 52 | 1 s | 2 s |
| inv_1 slow | 52 | 2 s | 2 s |
| buf_1 typ | 52 | 3 s | 3 s |
| buf_1 slow | 52 | 3 s | 3 s |
| buf_4 typ | 52 | 6 s | 7 s |
| buf_4 slow | 52 | 6 s | 6 s |
| tie_1 typ | 1 | 0 s | 1 s |
| tie_1 slow | 1 | 0 s | 0 s |
| cfgpor_1 typ | 1 | 0 s | 0 s |
| cfgpor_1 slow | 1 | 1 s | 0 s |

A deck's time is from its start-up file to its last result, to the second. The eighteen decks took 1,095 s of core time in the eight-core run and 1,364 s in the two-core run, 18.2 and 22.7 core-minutes. The plan's characterisation budget allows the three central cells 3,706 transients and 21 core-minutes at both corners together. Their decks run 4,288 transients, over that allowance, in 17.2 and 21.4 core-minutes. The allowance for cfgmux2_1, inv_1, buf_1 and buf_4 is 300 transients a deck and 4 core-minutes together. Their decks run 245, 52, 52 and 52 transients in 1.1 and 1.3 core-minutes at both corners, together with tie_1 and cfgpor_1. tie_1 has no arc, and its deck is one leakage state. cfgpor_1's deck is also one leakage state at the full supply, because its benches in signoff/cfgpor.toml judge the rest. cfgsff_1 takes the longest for its count, because each of its constraint runs writes the chain state first and every slot of that run is widened by the whole bracket.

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

The block step is one ORFS run of every stage and two OpenSTA runs. The sign-off step is led by its faults check, which builds the routed block again in a copy with the wide_followpins fault and the cells again with each cell fault. The whole run is inside the 60 minutes that CI allows, with about 35 minutes to spare on two cores.

`make study-chain` is not part of `make test` either. Its two flows took 133 s and 178 s on eight cores on 2026-12-20 (studies/chain/README.md).

`make study` is not part of `make test`. It took 73 s on eight cores on 2026-12-19, most of it in the kit's DRC deck on three study layouts.

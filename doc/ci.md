# CI time

`make test` runs ten steps in order. The table gives the wall time of each, measured on 2026-12-21 in two clean clones of commit 65de8d3, with each step started as its own `make` target in the order that `make test` runs them, once on all eight cores and once under `taskset -c 0,1`.

| Step | Make target | 8 cores | 2 cores |
|---|---|---|---|
| tcltest suite (452 tests, 20 of them in Magic sessions) | `test-tcl` | 66.4 s | 72.1 s |
| thirteen cells in Magic | `cells` | 15.7 s | 15.5 s |
| extraction by `signoff extract` | `extract` | 3.4 s | 7.2 s |
| characterisation, eighteen decks | `char` | 257.6 s | 767.7 s |
| LEF, CDL, Verilog and area report | `views` | 0.5 s | 0.4 s |
| the kit's inverter against the kit's Liberty | `reference` | 7.6 s | 7.7 s |
| the tile in Icarus Verilog | `tile` | 0.3 s | 0.3 s |
| routed test block in ORFS with its netlist check, and OpenSTA at typ and slow | `block` | 79.7 s | 82.6 s |
| substrate test block through the kit's KLayout LVS | `substrate` | 11.9 s | 9.2 s |
| `signoff run signoff/wo.toml`, then `signoff run signoff/cfgpor.toml` | `signoff` | 533.3 s | 725.1 s |
| Total | `test` | 976.3 s | 1,687.8 s |

Every step stays within its allowance in core-minutes on two cores. Characterisation took 25.6 of 30, the block 2.8 of 8, the two sign-off runs 24.2 of 40, and the tests with the substrate run 2.7 of 4.

The sign-off step is led by the faults check of signoff/wo.toml, which took 404 s on eight cores and 407 s on two. It builds the cells again with each cell fault and the routed block again in a copy with the wide_followpins fault, whose detailed router runs its eight iterations without converging on the tile with cfgpor_1. signoff/cfgpor.toml ran its benches at nine corners in 38 s of spec on eight cores and 116 s on two. That is 45 ngspice runs: the DC sweep, the two ramps, and the power-up bench at both ramps, each of which runs its transient twice. Its two substrate faults took 27 and 23 s.

Characterisation is the largest step. `make char` runs one ngspice session for each cell and corner, as many at a time as there are cores, so its wall time on eight cores is that of the longest deck.

| Deck | Transients | 8 cores | 2 cores |
|---|---|---|---|
| cfglatch_1 typ | 757 | 170 s | 218 s |
| cfglatch_1 slow | 754 | 168 s | 220 s |
| cfgmux4_1 typ | 880 | 145 s | 175 s |
| cfgmux4_1 slow | 880 | 141 s | 179 s |
| cfgsff_1 typ | 510 | 255 s | 316 s |
| cfgsff_1 slow | 507 | 222 s | 269 s |
| cfgmux2_1 typ | 245 | 23 s | 28 s |
| cfgmux2_1 slow | 245 | 25 s | 26 s |
| inv_1 typ | 52 | 2 s | 2 s |
| inv_1 slow | 52 | 2 s | 2 s |
| buf_1 typ | 52 | 3 s | 3 s |
| buf_1 slow | 52 | 3 s | 4 s |
| buf_4 typ | 52 | 7 s | 8 s |
| buf_4 slow | 52 | 6 s | 7 s |
| tie_1 typ | 1 | 0 s | 0 s |
| tie_1 slow | 1 | 0 s | 0 s |
| cfgpor_1 typ | 1 | 0 s | 1 s |
| cfgpor_1 slow | 1 | 0 s | 0 s |

A deck's time is from its start-up file to its last result, to the second. The eighteen decks took 1,172 s of core time in the eight-core run and 1,458 s in the two-core run, 19.5 and 24.3 core-minutes. The plan's characterisation budget allows the three central cells 3,706 transients and 21 core-minutes at both corners together. Their decks run 4,288 transients, over that allowance, in 18.4 and 23.0 core-minutes, so on two cores they are over its time as well. The allowance for cfgmux2_1, inv_1, buf_1 and buf_4 is 300 transients a deck and 4 core-minutes together. Their decks run 245, 52, 52 and 52 transients in 1.2 and 1.4 core-minutes at both corners, together with tie_1 and cfgpor_1. tie_1 has no arc, and its deck is one leakage state. cfgpor_1's deck is also one leakage state at the full supply, because its benches in signoff/cfgpor.toml judge the rest. cfgsff_1 takes the longest for its count, because each of its constraint runs writes the chain state first and every slot of that run is widened by the whole bracket.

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

The block step is one ORFS run of every stage and two OpenSTA runs. The whole of `make test` took 28.1 minutes on two cores, inside the 60 minutes that CI allows.

`make study-chain` is not part of `make test` either. Its two flows took 133 s and 178 s on eight cores on 2026-12-20 (studies/chain/README.md).

`make study` is not part of `make test`. It took 73 s on eight cores on 2026-12-19, most of it in the kit's DRC deck on three study layouts.

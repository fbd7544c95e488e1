# CI time

`make test` runs ten steps in order. The table gives the wall time of each, measured on 2026-12-21 in two clean clones of commit 5c43103, with each step started as its own `make` target in the order that `make test` runs them, once on all eight cores and once under `taskset -c 0,1`.

| Step | Make target | 8 cores | 2 cores |
|---|---|---|---|
| tcltest suite (452 tests, 22 of them in Magic sessions) | `test-tcl` | 45.0 s | 41.6 s |
| thirteen cells in Magic | `cells` | 8.7 s | 7.6 s |
| extraction by `signoff extract` | `extract` | 2.3 s | 5.2 s |
| characterisation, eighteen decks | `char` | 217.6 s | 473.7 s |
| LEF, CDL, Verilog and area report | `views` | 0.4 s | 0.3 s |
| the kit's inverter against the kit's Liberty | `reference` | 5.4 s | 5.1 s |
| the tile in Icarus Verilog | `tile` | 0.2 s | 0.2 s |
| routed test block in ORFS with its netlist check, and OpenSTA at typ and slow | `block` | 70.9 s | 71.0 s |
| substrate test block through the kit's KLayout LVS | `substrate` | 7.1 s | 7.5 s |
| `signoff run signoff/wo.toml`, then `signoff run signoff/cfgpor.toml` | `signoff` | 352.0 s | 672.3 s |
| Total | `test` | 709.6 s | 1,284.5 s |

Every step stays within its allowance in core-minutes on two cores. Cells and extraction took 0.4 of 4, characterisation 15.8 of 50, the block 2.4 of 10, the two sign-off runs 22.4 of 25, and the tests with the reference, tile and substrate runs 1.8 of 5.

The sign-off step is led by the spec check of signoff/cfgpor.toml, which took 129 s on eight cores and 372 s on two. Its power-up bench runs the 1 us ramp in 30 mismatch samples at each of the two cold slow corners (latches_cleared_mismatch), one transient each, beside its nominal runs at nine corners and two ramps. The faults check of signoff/wo.toml took 156 s on eight cores and 171 s on two, most of it in the routed block built again under the wide_followpins fault.

Characterisation is the largest step. `make char` runs one ngspice session for each cell and corner, as many at a time as there are cores, so its wall time on eight cores is that of the longest deck.

| Deck | Transients | 8 cores | 2 cores |
|---|---|---|---|
| cfglatch_1 typ | 757 | 149 s | 136 s |
| cfglatch_1 slow | 754 | 164 s | 133 s |
| cfgmux4_1 typ | 880 | 128 s | 105 s |
| cfgmux4_1 slow | 880 | 126 s | 115 s |
| cfgsff_1 typ | 510 | 216 s | 191 s |
| cfgsff_1 slow | 507 | 193 s | 170 s |
| cfgmux2_1 typ | 245 | 20 s | 18 s |
| cfgmux2_1 slow | 245 | 22 s | 17 s |
| inv_1 typ | 52 | 1 s | 1 s |
| inv_1 slow | 52 | 2 s | 1 s |
| buf_1 typ | 52 | 2 s | 2 s |
| buf_1 slow | 52 | 3 s | 3 s |
| buf_4 typ | 52 | 5 s | 5 s |
| buf_4 slow | 52 | 6 s | 5 s |
| tie_1 typ | 1 | 0 s | 0 s |
| tie_1 slow | 1 | 0 s | 0 s |
| cfgpor_1 typ | 1 | 0 s | 0 s |
| cfgpor_1 slow | 1 | 0 s | 0 s |

A deck's time is from its start-up file to its last result, to the second. The eighteen decks took 1,038 s of core time in the eight-core run and 903 s in the two-core run, 17.3 and 15.1 core-minutes. The plan's characterisation budget allows the three central cells 3,706 transients and 18 core-minutes at both corners together. Their decks run 4,288 transients, over that allowance, in 16.3 and 14.2 core-minutes. The allowance for cfgmux2_1, inv_1, buf_1 and buf_4 is 300 transients a deck and 4 core-minutes together. Their decks run 245, 52, 52 and 52 transients in 1.0 and 0.9 core-minutes at both corners, together with tie_1 and cfgpor_1. tie_1 has no arc, and its deck is one leakage state. cfgpor_1's deck is also one leakage state at the full supply, because its benches in signoff/cfgpor.toml judge the rest. cfgsff_1 takes the longest for its count, because each of its constraint runs writes the chain state first and every slot of that run is widened by the whole bracket.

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

The block step is one ORFS run of every stage and two OpenSTA runs. The whole of `make test` took 21.4 minutes on two cores, inside the 60 minutes that CI allows.

`make study-chain` is not part of `make test` either. Its two flows took 133 s and 178 s on eight cores on 2026-12-20 (studies/chain/README.md).

`make study` is not part of `make test`. It took 73 s on eight cores on 2026-12-19, most of it in the kit's DRC deck on three study layouts.

# CI time

`make test` runs nine steps in order. The table gives the wall time of each, measured on 2026-12-20 in two clean clones of commit 2418315, with each step started as its own `make` target in the order that `make test` runs them, once on all eight cores and once under `taskset -c 0,1`.

| Step | Make target | 8 cores | 2 cores |
|---|---|---|---|
| tcltest suite (413 tests, 18 of them in Magic sessions) | `test-tcl` | 52.2 s | 50.9 s |
| twelve cells in Magic | `cells` | 10.3 s | 10.8 s |
| extraction by `signoff extract` | `extract` | 3.2 s | 6.0 s |
| characterisation, sixteen decks | `char` | 260.8 s | 603.6 s |
| LEF, CDL, Verilog and area report | `views` | 0.4 s | 0.4 s |
| the kit's inverter against the kit's Liberty | `reference` | 6.8 s | 6.7 s |
| the tile in Icarus Verilog | `tile` | 0.2 s | 0.2 s |
| routed test block in ORFS with its netlist check, and OpenSTA at typ and slow | `block` | 77.6 s | 84.2 s |
| `signoff run signoff/wo.toml` | `signoff` | 228.3 s | 323.9 s |
| Total | `test` | 639.8 s | 1,086.7 s |

The block step stays within its allowance of 8 core-minutes: 84.2 s on two cores is at most 2.8 core-minutes.

Characterisation is the largest step. `make char` runs one ngspice session for each cell and corner, as many at a time as there are cores, so its wall time on eight cores is that of the longest deck.

| Deck | Transients | 8 cores | 2 cores |
|---|---|---|---|
| cfglatch_1 typ | 757 | 180 s | 171 s |
| cfglatch_1 slow | 754 | 177 s | 165 s |
| cfgmux4_1 typ | 880 | 148 s | 147 s |
| cfgmux4_1 slow | 880 | 149 s | 143 s |
| cfgsff_1 typ | 510 | 258 s | 221 s |
| cfgsff_1 slow | 507 | 241 s | 230 s |
| cfgmux2_1 typ | 245 | 25 s | 19 s |
| cfgmux2_1 slow | 245 | 24 s | 24 s |
| inv_1 typ | 52 | 2 s | 1 s |
| inv_1 slow | 52 | 1 s | 2 s |
| buf_1 typ | 52 | 4 s | 2 s |
| buf_1 slow | 52 | 3 s | 3 s |
| buf_4 typ | 52 | 8 s | 5 s |
| buf_4 slow | 52 | 6 s | 5 s |
| tie_1 typ | 1 | 1 s | 0 s |
| tie_1 slow | 1 | 0 s | 0 s |

A deck's time is from its start-up file to its last result, to the second. The sixteen decks took 1,227 s of core time in the eight-core run and 1,138 s in the two-core run, 20.5 and 19.0 core-minutes. The plan's characterisation budget allows the three central cells 3,706 transients and 21 core-minutes at both corners together, and their decks run 4,288 transients in 19.2 and 18.0 core-minutes. It allows cfgmux2_1, inv_1, buf_1 and buf_4 300 transients a deck and 4 core-minutes together, and their decks run 245, 52, 52 and 52 transients in 1.2 and 1.0 core-minutes at both corners. tie_1 has no arc, and its deck is one leakage state. cfgsff_1 takes the longest for its count, because each of its constraint runs writes the chain state first and every slot of that run is widened by the whole bracket.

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

The block step is one ORFS run of every stage and two OpenSTA runs. The sign-off step is led by its faults check, which builds the routed block again in a copy with the wide_followpins fault and the cells again with each cell fault. The detailed router of that copy runs its eight iterations without converging. The whole run is far inside the 60 minutes that CI allows.

`make study-chain` is not part of `make test` either. Its two flows took 133 s and 178 s on eight cores on 2026-12-20 (studies/chain/README.md).

`make study` is not part of `make test`. It took 73 s on eight cores on 2026-12-19, most of it in the kit's DRC deck on three study layouts.

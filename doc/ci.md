# CI time

`make test` runs eight steps in order. The table gives the wall time of each, measured on 2026-12-20 in a clean clone of commit e4439f9, with each step started as its own `make` target in the order that `make test` runs them under `taskset -c 0,1`. The eight-core figure is the `make test` step of `bash .ci/run` in a clean clone of the same commit.

| Step | Make target | 2 cores |
|---|---|---|
| tcltest suite (359 tests, 18 of them in Magic sessions) | `test-tcl` | 35.6 s |
| seven cells in Magic | `cells` | 5.0 s |
| extraction by `signoff extract` | `extract` | 3.6 s |
| characterisation, six decks | `char` | 530.7 s |
| LEF, CDL, Verilog and area report | `views` | 0.3 s |
| the kit's inverter against the kit's Liberty | `reference` | 5.4 s |
| routed test block in ORFS, with OpenSTA at typ and slow | `block` | 72.7 s |
| `signoff run signoff/wo.toml` | `signoff` | 224.8 s |
| Total | `test` | 878.1 s |

`bash .ci/run` on eight cores took 451 s for `make test`, with 0 s for the tool check and the install.

Characterisation is the largest step. `make char` runs one ngspice session for each cell and corner, as many at a time as there are cores, so its wall time on eight cores is that of the longest deck.

| Deck | Transients | 8 cores | 2 cores |
|---|---|---|---|
| cfglatch_1 typ | 757 | 143 s | 121 s |
| cfglatch_1 slow | 754 | 140 s | 165 s |
| cfgmux4_1 typ | 880 | 121 s | 100 s |
| cfgmux4_1 slow | 880 | 127 s | 125 s |
| cfgsff_1 typ | 510 | 200 s | 210 s |
| cfgsff_1 slow | 507 | 181 s | 218 s |

A deck's time is from its start-up file to its last result, to the second. The six decks took 912 s of core time in the eight-core run and 939 s in the two-core run, 15.2 and 15.7 core-minutes. The plan's characterisation budget allows the three central cells 3,706 transients and 21 core-minutes at both corners together, and their decks run 4,288 transients. cfgsff_1 takes the longest for its count, because each of its constraint runs writes the chain state first and every slot of that run is widened by the whole bracket.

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

The block step is one ORFS run of every stage and two OpenSTA runs. The sign-off step is led by its faults check, which builds the routed block again in a copy with the wide_followpins fault. The whole run is far inside the 60 minutes that CI allows.

`make study` is not part of `make test`. It took 73 s on eight cores on 2026-12-19, most of it in the kit's DRC deck on three study layouts.

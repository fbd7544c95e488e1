# CI time

`make test` runs seven steps in order. The table gives the wall time of each, measured on 2026-12-20 in clean clones. The eight-core column is of commit 36cd114 and the two-core column of commit bac0ce1, which adds five tcltest cases and a helper that changes no output. Each step was started as its own `make` target in the order that `make test` runs them, once on all eight cores of the machine and once under `taskset -c 0,1`.

| Step | Make target | 8 cores | 2 cores |
|---|---|---|---|
| tcltest suite (313 and 318 tests, 11 of them in Magic sessions) | `test-tcl` | 32.8 s | 45.9 s |
| seven cells in Magic | `cells` | 5.4 s | 5.7 s |
| extraction by `signoff extract` | `extract` | 2.6 s | 5.0 s |
| characterisation, six decks | `char` | 398.5 s | 1061.9 s |
| LEF, CDL, Verilog and area report | `views` | 0.3 s | 0.5 s |
| routed test block in ORFS, with OpenSTA at typ and slow | `block` | 75.0 s | 105.9 s |
| `signoff run signoff/wo.toml` | `signoff` | 185.8 s | 355.5 s |
| Total | `test` | 700.4 s | 1580.4 s |

`bash .ci/run` in a clean clone of commit bac0ce1 on eight cores took 673 s for `make test`, with 0 s for the tool check and the install.

Characterisation is the largest step. `make char` runs one ngspice session for each cell and corner, as many at a time as there are cores, so its wall time on eight cores is that of the longest deck.

| Deck | Transients | 8 cores | 2 cores |
|---|---|---|---|
| cfglatch_1 typ | 1,011 | 224 s | 266 s |
| cfglatch_1 slow | 1,011 | 216 s | 270 s |
| cfgmux4_1 typ | 880 | 152 s | 175 s |
| cfgmux4_1 slow | 880 | 153 s | 199 s |
| cfgsff_1 typ | 756 | 397 s | 473 s |
| cfgsff_1 slow | 756 | 357 s | 411 s |

A deck's time is from its start-up file to its last result, to the second. The six decks took 1,499 s of core time in the eight-core run and 1,794 s in the two-core run, 25.0 and 29.9 of the 30 core-minutes that the plan allows for both corners. cfgsff_1 takes the longest for its count, because each of its constraint runs writes the chain state first and every slot of that run is widened by the whole bracket.

The capacitance of every input is now taken in every legal side state, which added 7 transients to cfglatch_1, 272 to cfgmux4_1 and 2 to cfgsff_1. The decks were slower than in the record of 2026-12-19 in every case, cfgsff_1 as much as cfgmux4_1 (216 s then against 397 s now at typ on eight cores), so most of the rise is not the added transients. Run alone on the same machine after these runs, the cfgsff_1 deck at typ of commit 9f2cb53 (754 transients) took 383 s and that of this commit (756 transients) 324 s.

The block step is one ORFS run of every stage and two OpenSTA runs. The sign-off step is led by its faults check, which builds the routed block again in a copy with the wide_followpins fault (140 s on eight cores and 161 s on two). The whole run is far inside the 60 minutes that CI allows.

`make study` is not part of `make test`. It took 73 s on eight cores on 2026-12-19, most of it in the kit's DRC deck on three study layouts.

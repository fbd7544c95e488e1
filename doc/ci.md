# CI time

`make test` runs seven steps in order. The table gives the wall time of each, measured on 2026-12-20 in a clean clone of commit d3538cb, with each step started as its own `make` target in the order that `make test` runs them under `taskset -c 0,1`. The eight-core figure is the `make test` step of `bash .ci/run` in a clean clone of commit 364a156, which differs from d3538cb by one comment.

| Step | Make target | 2 cores |
|---|---|---|
| tcltest suite (328 tests, 18 of them in Magic sessions) | `test-tcl` | 32.5 s |
| seven cells in Magic | `cells` | 4.6 s |
| extraction by `signoff extract` | `extract` | 3.0 s |
| characterisation, six decks | `char` | 677.0 s |
| LEF, CDL, Verilog and area report | `views` | 0.2 s |
| routed test block in ORFS, with OpenSTA at typ and slow | `block` | 52.4 s |
| `signoff run signoff/wo.toml` | `signoff` | 217.9 s |
| Total | `test` | 987.6 s |

`bash .ci/run` on eight cores took 564 s for `make test`, with 0 s for the tool check and the install.

Characterisation is the largest step. `make char` runs one ngspice session for each cell and corner, as many at a time as there are cores, so its wall time on eight cores is that of the longest deck.

| Deck | Transients | 8 cores | 2 cores |
|---|---|---|---|
| cfglatch_1 typ | 1,011 | 170 s | 176 s |
| cfglatch_1 slow | 1,011 | 172 s | 168 s |
| cfgmux4_1 typ | 880 | 122 s | 98 s |
| cfgmux4_1 slow | 880 | 120 s | 115 s |
| cfgsff_1 typ | 756 | 299 s | 309 s |
| cfgsff_1 slow | 756 | 262 s | 268 s |

A deck's time is from its start-up file to its last result, to the second. The six decks took 1,145 s of core time in the eight-core run and 1,134 s in the two-core run, 19.1 and 18.9 core-minutes. The plan's characterisation budget allows the three central cells 3,706 transients and 21 core-minutes at both corners together, and their decks run 5,294 transients. cfgsff_1 takes the longest for its count, because each of its constraint runs writes the chain state first and every slot of that run is widened by the whole bracket.

Deck times on this machine vary from day to day. On 2026-12-20, before these runs, the same decks took 1,499 s of core time on eight cores and 1,794 s on two, and on 2026-12-19 the cfgsff_1 deck at typ took 216 s on eight cores.

The block step is one ORFS run of every stage and two OpenSTA runs. The sign-off step is led by its faults check, which builds the routed block again in a copy with the wide_followpins fault (112 s on two cores). The whole run is far inside the 60 minutes that CI allows.

`make study` is not part of `make test`. It took 73 s on eight cores on 2026-12-19, most of it in the kit's DRC deck on three study layouts.

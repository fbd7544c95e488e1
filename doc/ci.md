# CI time

`make test` runs four steps in order. The table gives the wall time of each, measured on 2026-12-19 in a fresh clone of commit ede71c7. Each step was started as its own `make` target in the order that `make test` runs them, once on all eight cores of the machine and once under `taskset -c 0,1`.

| Step | Make target | 8 cores | 2 cores |
|---|---|---|---|
| tcltest suite (88 tests) | `test-tcl` | 0.1 s | 0.1 s |
| five cells in Magic | `cells` | 1.7 s | 1.6 s |
| LEF and CDL | `views` | 0.4 s | 0.3 s |
| `signoff run signoff/wo.toml` | `signoff` | 8.5 s | 18.7 s |
| Total | `test` | 10.8 s | 20.8 s |

Only the sign-off step uses more than one core, and its drc and abutment checks take about 6 s each on eight cores. The whole run is far inside the 60 minutes that CI allows. The plan's budget of 86 core-minutes is mostly for characterisation and the routed block, which are not built yet.

`make study` is not part of `make test`. It took 33 s on eight cores, most of it in the kit's DRC deck on three study layouts.

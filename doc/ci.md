# CI time

`make test` runs four steps in order. The table gives the wall time of each, measured on 2026-12-19 in a fresh clone of commit d6cf9c8. Each step was started as its own `make` target in the order that `make test` runs them, once on all eight cores of the machine and once under `taskset -c 0,1`.

| Step | Make target | 8 cores | 2 cores |
|---|---|---|---|
| tcltest suite (137 tests) | `test-tcl` | 11.4 s | 13.4 s |
| seven cells in Magic | `cells` | 3.7 s | 3.8 s |
| LEF, CDL and area report | `views` | 0.5 s | 0.6 s |
| `signoff run signoff/wo.toml` | `signoff` | 15.7 s | 45.5 s |
| Total | `test` | 31.3 s | 63.3 s |

The tcltest suite spends all but a fraction of a second in the sff_chain tests, which run the chain bench in ngspice on the cfgsff_1 schematic. The sign-off step is the only one that uses more than one core. Its checks run side by side, and on two cores abutment took 33 s, spec 31 s and drc 24 s of its 45.5 s. The whole run is far inside the 60 minutes that CI allows. The plan's budget of 86 core-minutes is mostly for characterisation and the routed block, which are not built yet.

`make study` is not part of `make test`. It took 73 s on eight cores on 2026-12-19, most of it in the kit's DRC deck on three study layouts.

# Long chain with and without a clock tree

wo_chain is a configuration chain of 256 cfgsff_1 that shifts CFG_IN to CFG_OUT on the rising edge of CLK. Stage shift_i+1 takes its D from the Q of shift_i, and every stage shares CLK. The study places and routes it twice with the project's platform, once with a clock tree and once with the clock routed as a plain net, as the first tile was routed, and compares the hold margin of the two.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock of every stage |
| CFG_IN | input | serial data into shift_0 |
| CFG_OUT | output | Q of shift_255 |

chain.tcl writes the netlist (build/study_chain/wo_chain.v) at run time, and it is not kept in the repository. constraint.sdc holds the constraints of wo_tile's chain: a 10 ns clock on CLK, 2 ns of input and output delay at CFG_IN and CFG_OUT, a 0.1 ns transition at every input and 0.01 pF on the output. CLK has no driving cell, so the port is an ideal source with a 0.1 ns ramp, and in the plain run the clock's latency and slew come from the routed net alone.

config.mk keeps wo_tile's floorplan values (45% core utilisation, placement density 0.6, 2 um margin). The die is 113.7 um square, with a core of 37 rows of 227 sites (108.96 x 108.78 um). The platform's tapcell.tcl places the taps, 171 tap_1 in both runs.

## Running the study

Build the views with `make` first, then run

    make study-chain

The target checks that the LEF, both Liberty files and the cell GDS are in build/, and stops if one is missing rather than making it. It writes the netlist, runs ORFS for run tree and then for run plain, and runs OpenSTA with timing.tcl on each routed result at typ and at slow. It prints each ORFS stage as it starts, the wall time of each flow and the key lines of the four timing reports, each of which begins with `chain`, the run and the corner. `make test` does not run it.

Each ORFS run stops after the final report, which writes 6_final.v, 6_final.def and the extracted 6_final.spef. No GDS is streamed out, because the study needs none, so the run needs no KLayout technology step. Every file of a run is under build/study_chain/RUN, where RUN is tree or plain:

| File | Contents |
|---|---|
| run.txt | start time in UTC, `git describe --always --dirty` of the tree, wall time of the flow |
| flow.log | ORFS output |
| elapsed.txt | ORFS time and memory of each stage |
| timing_typ.rpt, timing_slow.rpt | OpenSTA report at each corner |
| work/ | the ORFS WORK_HOME, with the results in work/results/wo-sg13g2/wo_chain/RUN |

timing.tcl reads the routed netlist, the flow's 6_final.sdc and 6_final.spef and the Liberty of its corner (build/lib/wo_typ_1p20V_25C.lib or build/lib/wo_slow_1p08V_125C.lib), and propagates the clock. It reports the worst hold and setup slack over the 255 paths from a flip-flop to a flip-flop and the number that fail, the least and greatest clock latency at the 256 CLK pins, the largest clock slew there, and the skew that `report_clock_skew` gives for setup and hold. It sorts the buffers into hold buffers, clock tree buffers, the dummy loads that CTS adds to balance its leaves and others, and it counts the placed instances from 6_final.def.

## The two runs

Both runs use the platform as it is, with the same netlist, constraints and floorplan, and their databases are the same up to detailed placement. ORFS selects the run's settings in config.mk by FLOW_VARIANT.

| Step | tree | plain |
|---|---|---|
| floorplan, setup repair by sizing (`repair_timing -setup`) | runs | runs |
| taps and power grid | runs | runs |
| timing-driven global placement and port buffering | runs | runs |
| design repair after placement (`repair_design`) | runs | runs |
| clock tree synthesis (`clock_tree_synthesis`) with buf_1 and buf_4 | runs | replaced by a message in no_cts.tcl (PRE_CTS_TCL) |
| setup and hold repair after CTS | runs | left out, SKIP_CTS_REPAIR_TIMING = 1 |
| design repair and setup and hold repair after global routing | runs | left out, SKIP_INCREMENTAL_REPAIR = 1 |
| detailed routing, fill cells and final report | runs | runs |
| antenna repair | left out by the platform | left out by the platform |

The rest of the CTS stage still runs in plain, including its detailed placement. The repair after global routing is the step that would add hold buffers once CTS is gone, which is why plain also skips it. Both runs finished detailed routing with no violation and the antenna check with none.

## Results

The figures come from the `make study-chain` run started on 2026-12-20 at 23:01 UTC, on commit 1b7dafa. The flows took 133 s (tree) and 178 s (plain) on eight cores.

| Run | Corner | Hold slack | Setup slack | Clock latency | Skew | Largest clock slew |
|---|---|---|---|---|---|---|
| tree | typ | 0.150 ns | 9.754 ns | 0.302 to 0.311 ns | -0.005 ns | 0.039 ns |
| tree | slow | 0.242 ns | 9.591 ns | 0.459 to 0.471 ns | 0.007 ns | 0.061 ns |
| plain | typ | -0.020 ns | 9.581 ns | 0.002 to 0.133 ns | -0.122 ns | 0.366 ns |
| plain | slow | 0.055 ns | 9.420 ns | 0.002 to 0.130 ns | -0.119 ns | 0.360 ns |

The skew is the launch latency less the capture latency of the worst pair, and it is the same for setup and for hold in every row. A negative skew means that the capturing stage is clocked late, which eats hold margin.

| Run | Hold buffers | Clock buffers | CTS dummy loads | Port buffers | Placed instances | Netlist instances |
|---|---|---|---|---|---|---|
| tree | 0 | 40 | 22 | 2 | 1591 | 320 |
| plain | 0 | 0 | 0 | 2 | 1630 | 258 |

The placed instances include the taps and fill cells, which 6_final.v leaves out. Instances by cell:

| Cell | tree | plain |
|---|---|---|
| cfgsff_1 | 256 | 256 |
| buf_4 | 51 | 0 |
| buf_1 | 13 | 2 |
| tap_1 | 171 | 171 |
| fill_4 | 845 | 965 |
| fill_2 | 122 | 113 |
| fill_1 | 133 | 123 |

Cells and taps fill 55% of the core in tree and 50% in plain.

Run tree meets hold at both corners without a hold buffer. CTS built a tree of 40 buf_4, three of them between CLK and every stage, and the repair after CTS and after global routing found no hold violation. Run plain fails hold at typ on one path, shift_75 to shift_76, by 0.020 ns. The two stages sit in neighbouring rows 3.4 um apart, but the routed clock net reaches shift_75 after 0.003 ns and shift_76 after 0.126 ns, with a slew of 0.351 ns. The hold time of cfgsff_1 at that slew is 0.160 ns, against a clock-to-Q delay of 0.262 ns. The same path holds at slow by 0.055 ns. The plain clock is a wire from an ideal source, so its latency hardly changes with the corner, while the flip-flop is slower at slow.

| Run | Wall time of the flow | Sum of the ORFS stages | Detailed routing |
|---|---|---|---|
| tree | 133 s | 93 s | 75 s |
| plain | 178 s | 138 s | 125 s |

The four OpenSTA runs took less than a second each. The machine was shared with other jobs, and two earlier runs of the same flows on the same day, before commit 1b7dafa, took 162 and 193 s for tree and 227 and 182 s for plain and gave the same slacks.

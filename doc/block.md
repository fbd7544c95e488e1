# Test block wo_tile

wo_tile is the block in which the library is placed and routed. A chain of 16 cfgsff_1 shifts CFG_IN to CFG_OUT on the rising edge of CLK. Sixteen cfglatch_1 copy the chain while the write strobe WE is high and are cleared while CLR is high. Their Q and QN drive the select pairs of four cfgmux4_1, four latches per multiplexer, and the multiplexers route eight tile inputs to four tile outputs. A gate holds the latches' strobe low for as long as CLR is high. The netlist is hand-written structural Verilog in block/wo_tile/wo_tile.v, and block/wo_tile/constraint.sdc holds its timing.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock of the configuration chain |
| CFG_IN | input | serial configuration data into shift_0 |
| CFG_OUT | output | serial data out of shift_15, also the D of bit_15 |
| WE | input | write strobe of the select latches, passed to them while CLR is low |
| CLR | input | clear of the select latches, which also holds their strobe low |
| IN[7:0] | input | routing inputs. Multiplexer route_j takes IN[2j] to IN[2j+3], modulo 8 |
| OUT[3:0] | output | routing outputs, OUT[j] from route_j |

Latch bit_i takes the Q of shift_i, and route_j takes its selects S0 to S3 (and S0N to S3N) from bit_4j to bit_4j+3.

A latch whose WE is high ignores CLR, and two of its multiplexer's selects can then be asserted together. The latches therefore take their strobe from the gate we_gate, a cfgmux2_1 whose S is CLR and whose SN is CLR inverted by the inv_1 clr_inverter. It passes the WE port (A0) while CLR is low and the LO output of the tie_1 tie (A1) while CLR is high, and its output net we_gated drives the WE pins of all 16 latches. The HI output of tie is left open. Until buf_4 exists, the gate drives the 16 WE pins itself, and at slow OpenSTA gives a slew of 0.585 ns at those pins (the `we slew` line of build/block/timing_slow.rpt, from the run under Results).

The gate holds the strobe low only while CLR is high. You must still reset the driver of WE together with the latches and keep WE low from the falling edge of CLR until the configuration chain has been loaded, because the gate passes a WE that is still high as soon as CLR falls.

## Simulation of the tile

`make tile` runs scripts/tile.tcl, which simulates block/wo_tile/wo_tile.v with the cell models of verilog/wo.v in Icarus Verilog (iverilog and vvp). The testbench is tests/cases/tile/tile_tb.v, and it reads the latches' Q and D through hierarchical names (dut.bit_3.Q). `make test` runs the target after the reference test. It needs no built view, takes well under a second, and writes only under build/tile, which it empties first.

| Check | What must hold |
|---|---|
| clear | With WE high from time 0 and ones shifted into the chain, every Q is low while CLR is high. |
| write | After a clear with WE low, the pattern 0100 0001 1000 0010 (bit 15 to bit 0) is shifted in, and after a pulse on WE with CLR low every Q equals its chain bit. |
| route | With that pattern, OUT[3:0] follows IN[0], IN[4], IN[5] and IN[1] for two complementary input words. |

The script then applies tests/faults/wo_tile_gate_swap.patch to a copy of the netlist in build/tile/planted, which exchanges A0 and A1 of we_gate, and runs the same testbench on it. The copy must fail the clear check, and the script reports that it was caught. Each check is printed with its result as a line that begins with `tile:`.

The script fails with a one-line reason when iverilog, vvp, timeout or patch is missing, when a cell of the netlist has no module in verilog/wo.v, when the compile fails, when a check fails, prints no result or prints a result line that does not parse, when the testbench reaches its end time of 2 us or a tool runs longer than 60 s, and when the planted copy passes the clear check. To try models that are not yet in verilog/wo.v, give a model file of your own as the argument (`tclsh scripts/tile.tcl build/tile/models.v`). The script reads it before it empties build/tile.

## Running the flow

`make block` runs OpenROAD-flow-scripts, as installed under $FLOW_HOME, with the design configuration block/wo_tile/config.mk and the project's platform block/platform/wo-sg13g2. Its one run folder is build/block/work. The flow reads the views that `make` built (build/lef/wo.lef, both Liberty files in build/lib and the cell GDS in build/gds), prints each stage as it starts, and prints the last lines of the failing stage's log when one fails. It leaves build/block/6_final.odb and build/block/6_final.gds, which the `[routed]` section of signoff/wo.toml names, and the timing reports build/block/timing_typ.rpt and build/block/timing_slow.rpt.

The platform reads the kit's technology LEF from $PDK_ROOT, and the wire parasitics (setRC.tcl), the extraction rules and the KLayout stream-out technology and layer map from the kit's own platform in ORFS. It copies none of their files.

| Platform part | File | What it does |
|---|---|---|
| rows | config.mk | site `dense7` of the project's LEF |
| row values | template.tcl | reads templates/dense7.tcl once for the track, tap and power scripts |
| tracks | make_tracks.tcl | Metal1 every 0.42 um from 0 and Metal2 every 0.48 um from 0.24 um, read from templates/dense7.tcl. The layers above come from the kit platform's make_tracks.tcl |
| taps | tapcell.tcl | tap_1 at both ends of every row and in a checkerboard whose taps in one row stay within `tap_sites` (84 sites) of the template. Without the end taps, a PMOS at the end of a row lacks its NWell enclosure (NW.c) |
| power | pdn.tcl | Metal1 followpins as wide as the template's rails (0.26 um), joined to Metal4 straps 1.0 um wide every 12 um, which carry the VDD and VSS pins |
| fill | config.mk | fill_4, fill_2 and fill_1 as FILL_CELLS |
| steps that need a buffer | no_buffers.tcl | stands in for design repair and clock tree synthesis |

## Steps that did not run

The library has no buffer or diode yet. The flow is set so that none is needed, and the chain clock is routed as an ordinary net. A 16-flop chain needs no tree, and hold is met by the routed clock net alone. The tile's one tie_1 is placed in the netlist by hand, so tie insertion stays off until the platform names tie_1 for it.

| Step | How it is left out | Comes back with |
|---|---|---|
| clock tree synthesis (`clock_tree_synthesis`) | replaced before the CTS stage by a message in no_buffers.tcl | buf_1 and buf_4 |
| design repair after placement (`repair_design`) | replaced before the resize stage by a message in no_buffers.tcl | buf_1 and buf_4 |
| timing repair in floorplan, after CTS and after global routing | REMOVE_ABC_BUFFERS, SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR, SKIP_LAST_GASP | buf_1 and buf_4 |
| timing-driven global placement and port buffering | GPL_TIMING_DRIVEN = 0, DONT_BUFFER_PORTS = 1 | buf_1 and buf_4 |
| tie fanout repair | SKIP_REPAIR_TIE_FANOUT | tie_1 named in the platform |
| antenna repair | SKIP_ANTENNA_REPAIR, SKIP_ANTENNA_REPAIR_POST_DRT | a diode cell |

The detailed router and the antenna check of the routed run each reported no violation in that run.

The followpins must stay as wide as the rails. The wide_followpins fault in signoff/wo.toml draws them 0.44 um wide, as the kit's own platform does, and signoff routed then finds 642 M1.b and 5 M1.e violations in the block's GDS (the `signoff run` of 2026-12-20 at 21:40 UTC).

## Results

The figures come from the `make block` run of 2026-12-20 at 21:40 UTC on the tree of the commit that adds the write-strobe gate.

| Figure | Value |
|---|---|
| die | 45.00 x 45.00 um |
| core | 40.32 x 38.22 um, 1541.0 um2, 13 rows of 84 sites |
| utilisation | 55% (849.5 um2 of cells and taps, fill cells not counted) |
| instances | 220 |

| Cell | Instances |
|---|---|
| cfgsff_1 | 16 |
| cfglatch_1 | 16 |
| cfgmux4_1 | 4 |
| cfgmux2_1 | 1 |
| inv_1 | 1 |
| tie_1 | 1 |
| tap_1 | 33 |
| fill_4 | 108 |
| fill_2 | 18 |
| fill_1 | 22 |

![Placement of wo_tile](block_placement.png)

The picture is ORFS's final placement image from that run, which `make update-block-picture` copies into doc/.

## Timing

block/wo_tile/timing.tcl runs OpenSTA on the routed netlist with the flow's parasitics (6_final.spef) and the library's Liberty of one corner, with the clock propagated. The SDC clocks the chain at 10 ns with 2 ns of input and output delay at CFG_IN and CFG_OUT, and bounds every path from IN to OUT to 2 ns. WE and CLR are not timed, because nothing in the tile makes them yet. timing.tcl also prints the largest slew at the 16 latch WE pins on a line that begins with `we slew`, followed by OpenSTA's slews at the gate's output and its report of the net.

| Corner | Chain setup slack | Chain hold slack | Worst setup slack of the tile |
|---|---|---|---|
| typ | 9.675 ns | 0.203 ns | 1.807 ns (IN[4] to OUT[1]) |
| slow | 9.476 ns | 0.312 ns | 1.708 ns (IN[4] to OUT[1]) |

These are the values that OpenSTA printed in build/block/timing_typ.rpt and timing_slow.rpt. The worst chain hold path is shift_10 to shift_11 at typ. Its clock-to-Q delay of 0.311 ns was checked by hand against the cfgsff_1 table in lib/wo_typ_1p20V_25C.lib. At a clock slew of 0.1 ns and the two D pins that shift_10 drives (5.69 fF of cfgsff_1 and 7.42 fF of cfglatch_1), the table gives 0.305 ns, and 0.312 ns with 1 fF more of wire. Hold is met with no hold buffer at both corners.

The gated strobe we_gated carries 91 fF at slow (74 fF of the 16 WE pins and 17 fF of wire). Its slew at the WE pins is 0.388 ns at typ and 0.585 ns at slow for a rising strobe, and 0.456 ns at slow for a falling one.

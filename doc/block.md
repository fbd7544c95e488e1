# Test block wo_tile

wo_tile is the block in which the library is placed and routed. A chain of 16 cfgsff_1 shifts CFG_IN to CFG_OUT on the rising edge of CLK. Sixteen cfglatch_1 copy the chain while the write strobe WE is high and are cleared while the CLR of the power-on clear cfgpor_1 is high. Their Q and QN drive the select pairs of four cfgmux4_1, four latches per multiplexer, and the multiplexers route eight tile inputs to four tile outputs. A gate holds the latches' strobe low for as long as CLR is high, and buffers drive the strobe, the clear and the tile's outputs. The netlist is hand-written structural Verilog in block/wo_tile/wo_tile.v, and block/wo_tile/constraint.sdc holds its timing.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock of the configuration chain |
| CFG_IN | input | serial configuration data into shift_0 |
| CFG_OUT | output | serial data out of shift_15 through cfg_buffer, whose input is also the D of bit_15 |
| WE | input | write strobe of the select latches, passed to them while CLR is low |
| CLR | output | the power-on clear, high until the supply passes cfgpor_1's release voltage on a supply ramp of 100 ns to 1000 us. The driver of WE must be reset by it |
| IN[7:0] | input | routing inputs. Multiplexer route_j takes IN[2j] to IN[2j+3], modulo 8 |
| OUT[3:0] | output | routing outputs, OUT[j] from route_j through out_buffer_j |

Latch bit_i takes the Q of shift_i, and route_j takes its selects S0 to S3 (and S0N to S3N) from bit_4j to bit_4j+3.

The cfgpor_1 por drives the net por_clr. The buf_4 clr_buffer drives it to the CLR pins of the 16 latches, and the buf_1 clr_out_buffer to the CLR port. A latch whose WE is high ignores CLR, and two of its multiplexer's selects can then be asserted together. The latches therefore take their strobe from the gate we_gate, a cfgmux2_1 whose S is por_clr and whose SN is por_clr inverted by the inv_1 clr_inverter. It passes the WE port (A0) while CLR is low and the LO output of the tie_1 tie (A1) while CLR is high. The HI output of tie is left open. The buf_4 we_buffer drives the gated strobe to the WE pins of all 16 latches. Each cfgmux4_1 drives its tile output through a buf_1, and so does shift_15.

The gate holds the strobe low only while CLR is high. You must still reset the driver of WE together with the latches and keep WE low from the falling edge of CLR until the configuration chain has been loaded, because the gate passes a WE that is still high as soon as CLR falls.

## Simulation of the tile

`make tile` runs scripts/tile.tcl, which simulates block/wo_tile/wo_tile.v with the cell models of verilog/wo.v in Icarus Verilog (iverilog and vvp). The testbench is tests/cases/tile/tile_tb.v, and it reads the latches' Q and D through hierarchical names (dut.bit_3.Q). `make test` runs the target after the reference test. It needs no built view, takes well under a second, and writes only under build/tile, which it empties first.

| Check | What must hold |
|---|---|
| clear | With WE high from time 0 and ones shifted into the chain while cfgpor_1's model holds CLR high (its first 500 ns), every Q is low and the CLR port is high. |
| write | With WE taken low before CLR falls, every Q is still low after CLR falls. Then the pattern 0100 0001 1000 0010 (bit 15 to bit 0) is shifted in, and after a pulse on WE with CLR low every Q equals its chain bit. |
| route | With that pattern, OUT[3:0] follows IN[0], IN[4], IN[5] and IN[1] for two complementary input words. |

The script then applies tests/faults/wo_tile_gate_swap.patch to a copy of the netlist in build/tile/planted, which exchanges A0 and A1 of we_gate, and runs the same testbench on it. The copy must fail the clear check, and the script reports that it was caught. Each check is printed with its result as a line that begins with `tile:`.

The script fails with a one-line reason when iverilog, vvp, timeout or patch is missing, when a cell of the netlist has no module in verilog/wo.v, when the compile fails, when a check fails, prints no result or prints a result line that does not parse, when the testbench reaches its end time of 5 us or a tool runs longer than 60 s, and when the planted copy passes the clear check. To try models that are not yet in verilog/wo.v, give a model file of your own as the argument (`tclsh scripts/tile.tcl build/tile/models.v`). The script reads it before it empties build/tile.

## Running the flow

`make block` runs OpenROAD-flow-scripts, as installed under $FLOW_HOME, with the design configuration block/wo_tile/config.mk and the project's platform block/platform/wo-sg13g2. Its one run folder is build/block/work. The flow reads the views that `make` built (build/lef/wo.lef, both Liberty files in build/lib and the cell GDS in build/gds), prints each stage as it starts, and prints the last lines of the failing stage's log when one fails. It leaves build/block/6_final.odb and build/block/6_final.gds, which the `[routed]` section of signoff/wo.toml names, and the timing reports build/block/timing_typ.rpt and build/block/timing_slow.rpt.

The platform reads the kit's technology LEF from $PDK_ROOT, and the wire parasitics (setRC.tcl), the extraction rules and the KLayout stream-out technology and layer map from the kit's own platform in ORFS. It copies none of their files.

| Platform part | File | What it does |
|---|---|---|
| rows | config.mk | site `dense7` of the project's LEF |
| row values | template.tcl | reads templates/dense7.tcl once for the track, tap and power scripts |
| tracks | make_tracks.tcl | Metal1 every 0.42 um from 0 and Metal2 every 0.48 um from 0.24 um, read from templates/dense7.tcl. The layers above come from the kit platform's make_tracks.tcl |
| taps | tapcell.tcl | tap_1 at both ends of every row and in a checkerboard whose taps in one row stay within `tap_sites` (84 sites) of the template. Without the end taps, a PMOS at the end of a row lacks its NWell enclosure (NW.c) |
| power | pdn.tcl | Metal1 followpins as wide as the template's rails (0.26 um), joined to Metal4 straps 1.0 um wide every 12 um, which carry the VDD and VSS pins. A global connection puts the `sub` pin of cfgpor_1 on VSS |
| substrate ties | sub_tie.tcl | a Metal1 strap from each cfgpor_1 `sub` pin to its VSS rail, added before global routing (PRE_GLOBAL_ROUTE_TCL). The substrate joins them through the taps as well, but the flow's power grid check follows metal only and fails on a pin it can't reach |
| fill | config.mk | fill_4, fill_2 and fill_1 as FILL_CELLS |
| buffers and ties | config.mk | buf_1 and buf_4 for the clock tree (CTS_BUF_LIST), buf_1 as the least buffer (MIN_BUF_CELL_AND_PORTS), tie_1 HI and LO for ties |
| pin swapping | config.mk | SKIP_PIN_SWAP, so that timing repair never exchanges a multiplexer's data pin with its select |

## Flow steps

Every step of the flow runs except antenna repair. The cells that each step may place are these:

| Step | Cells |
|---|---|
| tie fanout repair (floorplan) | tie_1, HI for a constant 1 and LO for a constant 0 |
| timing repair in floorplan, after CTS and after global routing | buf_1 and buf_4, never on a dont-touch instance, with pin swapping off |
| timing-driven global placement | buf_1 and buf_4, in its estimate of design repair |
| port buffering | buf_1 |
| design repair after placement and after global routing (`repair_design`) | buf_1 and buf_4 |
| clock tree synthesis | buf_1 and buf_4 |
| fill and taps | fill_4, fill_2, fill_1 and tap_1 |

Antenna repair needs a diode cell, which the library does not have, so SKIP_ANTENNA_REPAIR and SKIP_ANTENNA_REPAIR_POST_DRT stay set. The antenna check of the routed run found 0 net and 0 pin violations. The detailed router stops after eight iterations (DETAILED_ROUTE_END_ITERATION in the platform), and the tile was clean after its second. A layout that the router can't clean, such as that of the wide_followpins fault, would otherwise run 64 iterations, and signoff routed judges what is left.

Two steps could change the tile's own design. ORFS's `remove_buffers` deletes every buffer that is not dont-touch, and timing repair may swap inputs that a cell's function makes equivalent, which in A0&S0 | A1&S1 | A2&S2 | A3&S3 pairs a data pin with its select. block/wo_tile/dont_touch.tcl therefore marks the netlist's buffers and multiplexers dont-touch before floorplan (PRE_FLOORPLAN_TCL in block/wo_tile/config.mk), and the platform sets SKIP_PIN_SWAP. The flip-flops stay free, because clock tree synthesis reconnects their clock pins, and OpenROAD refuses that on a dont-touch instance.

`make block` then holds the routed database to the netlist (scripts/routed.tcl, with tcl/wo/routed.tcl and block/wo_tile/dump_netlist.tcl). OpenROAD writes every instance, pin and port of build/block/work/results/wo-sg13g2/wo_tile/base/6_final.odb to a text dump, and the check compares it with block/wo_tile/wo_tile.v. Every instance of the netlist must be there with its cell, and every input pin must lead back, through the buffers that the flow added, to the same driver, port or constant as in the netlist. The flow may add only buf_1, buf_4, tie_1, tap_1 and the fill cells. A missing instance, a changed cell, a moved pin, a cell the flow must not add, a buffer that leads nowhere, or a dump that can't be written or read fails `make block`, and the report is in build/block/netlist_check.rpt.

The followpins must stay as wide as the rails. The wide_followpins fault in signoff/wo.toml draws them 0.44 um wide, as the kit's own platform does, and signoff routed then finds 724 M1.b and 5 M1.e violations in the block's GDS (the `signoff run` of 2026-12-20 at 22:56 UTC).

## Results

The figures come from the `make block` run of 2026-12-21 at 15:06 UTC, on the tree of the commit that redraws cfgpor_1 with its hold stage.

| Figure | Value |
|---|---|
| die | 49.425 x 49.425 um |
| core | 44.64 x 44.10 um, 1968.6 um2, 15 rows of 93 sites |
| utilisation | 56% (1100.7 um2 of cells and taps, fill cells not counted) |
| instances | 293 |

| Cell | Instances | Of them added by the flow |
|---|---|---|
| cfgsff_1 | 16 | |
| cfglatch_1 | 16 | |
| cfgmux4_1 | 4 | |
| cfgmux2_1 | 1 | |
| cfgpor_1 | 1 | |
| inv_1 | 1 | |
| tie_1 | 1 | |
| buf_4 | 5 | 3: three clock buffers |
| buf_1 | 7 | 1: the port buffer of CFG_IN |
| tap_1 | 47 | 47 |
| fill_4 | 133 | 133 |
| fill_2 | 22 | 22 |
| fill_1 | 39 | 39 |

The flow's 45% core utilisation gave a core of 93 sites, which holds cfgpor_1 (82 sites) between the tap_1 at the start of a row and the next one 84 sites along. Design repair and timing repair found nothing to mend. Port buffering left the ports that reach a dont-touch buffer or multiplexer alone, and CLK went to the clock tree, so only CFG_IN got a port buffer. The netlist check of that run passed.

![Placement of wo_tile](block_placement.png)

The picture is ORFS's final placement image from that run, which `make update-block-picture` copies into doc/.

## Timing

block/wo_tile/timing.tcl runs OpenSTA on the routed netlist with the flow's parasitics (6_final.spef) and the library's Liberty of one corner, with the clock propagated through the tree. The SDC clocks the chain at 10 ns with 2 ns of input and output delay at CFG_IN and CFG_OUT, and bounds every path from IN to OUT to 2 ns. WE and CLR are not timed, because nothing in the tile makes WE, and CLR falls once, as the supply comes up. timing.tcl also prints the largest slew at the 16 latch WE and CLR pins, on lines that begin with `we slew` and `clr slew`, and OpenSTA's clock latency and skew reports.

| Corner | Chain setup slack | Chain hold slack | Worst setup slack of the tile | Clock insertion delay | Clock skew | Slew at the WE pins | Slew at the CLR pins |
|---|---|---|---|---|---|---|---|
| typ | 9.673 ns | 0.190 ns | 1.765 ns (IN[4] to OUT[1]) | 0.183 to 0.187 ns | 0.003 ns | 0.107 ns | 0.055 ns |
| slow | 9.453 ns | 0.305 ns | 1.638 ns (IN[4] to OUT[1]) | 0.269 to 0.275 ns | 0.004 ns | 0.161 ns | 0.085 ns |

These are the values that OpenSTA printed in build/block/timing_typ.rpt and timing_slow.rpt. The insertion delay is the rising clock's network latency to the 16 flip-flops, and the skew the spread of those latencies. The clock tree is two levels of buf_4, one at the root and one for each half of the chain. The worst chain hold path is shift_13 to shift_14 at typ. Its clock-to-Q delay of 0.282 ns was checked against the cfgsff_1 table in lib/wo_typ_1p20V_25C.lib by a bilinear interpolation written apart from OpenSTA: at the clock slew of 0.036 ns and the 14 fF that OpenSTA gives at shift_13/Q, the table gives 0.283 ns. Hold is met with no hold buffer at both corners.

## A long chain

A chain of 16 flip-flops holds on its routed clock net alone, and a long one may not. studies/chain places and routes wo_chain, a chain of 256 cfgsff_1 with the same constraints, twice with this platform: once as it is (tree), and once with clock tree synthesis replaced by a message and the repair steps after it left out (plain), so that no hold buffer can be added. `make study-chain` runs both and is not part of `make test`. studies/chain/README.md gives the steps of each run and every figure.

| Run | Corner | Hold slack | Clock latency | Skew |
|---|---|---|---|---|
| tree | typ | 0.150 ns | 0.302 to 0.311 ns | -0.005 ns |
| tree | slow | 0.242 ns | 0.459 to 0.471 ns | 0.007 ns |
| plain | typ | -0.020 ns, shift_75 to shift_76 | 0.002 to 0.133 ns | -0.122 ns |
| plain | slow | 0.055 ns | 0.002 to 0.130 ns | -0.119 ns |

The figures come from the `make study-chain` run of 2026-12-20 at 23:01 UTC on commit 1b7dafa. Without a tree, the routed clock net reached shift_76 0.123 ns after shift_75, two stages in neighbouring rows, with a slew of 0.35 ns, and that path failed hold at typ. With the tree, 40 buf_4 and 22 dummy loads kept every latency within 0.01 ns, and no hold buffer was needed.

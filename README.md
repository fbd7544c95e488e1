# wo cell library

wo is a dense cell library for the routing fabric of small embedded FPGAs on IHP SG13G2. A fabric spends most of its cell area on configuration storage and routing multiplexers, and that is where wo saves area against the kit's sg13g2_stdcell library. Every cell is rebuilt from a Tcl recipe in Magic's batch mode through the Tcl package `wo`, and the library is signed off with the project's `signoff` command.

## Design

### Row template dense7

The cells sit in a row of their own, 2.94 um high (seven Metal1 tracks of 0.42 um), which is 78% of the kit's 3.78 um row. Because the row does not abut sg13g2_stdcell, it has its own site `dense7`, 0.48 um wide (the kit's Metal2 pitch), and every cell is a whole number of sites. VSS runs along the bottom edge and VDD along the top edge, both in Metal1 0.26 um wide and centred on the edge, so flipped rows share a rail. Metal1 tracks are horizontal and Metal2 tracks are vertical, one over the centre of every site. Pins are on Metal1 and are reached from Metal2 above.

The cells are tapless. You must place tap_1 in every row, at most 84 sites (40.32 um) apart, which is `tap_sites` in templates/dense7.tcl. `wo::template` reads that file and refuses values that break any of the limits it checks against the kit's rule table. doc/template.md gives the reason for each row value and the DRC study that fixed it.

### Cells

Pins are listed in the order of the `.SUBCKT` line of each cell's CDL.

| Cell | Function | Pins | Width |
|---|---|---|---|
| cfglatch_1 | configuration bit, transparent while WE is high, cleared while CLR is high | D WE CLR Q QN VDD VSS | 13 sites (target at most 16) |
| cfgmux4_1 | routing multiplexer with one-hot decoded selects, Y = A0&S0 \| A1&S1 \| A2&S2 \| A3&S3 | A0 A1 A2 A3 S0 S1 S2 S3 S0N S1N S2N S3N Y VDD VSS | 18 sites (target at most 22) |
| cfgsff_1 | shift flip-flop of the configuration chain, Q takes D on the rising edge of CLK | D CLK Q VDD VSS | 15 sites |
| cfgmux2_1 | multiplexer with a buffered output, Y = A1 while S is high and A0 while SN is high | A0 A1 S SN Y VDD VSS | 9 sites (target at most 10) |
| inv_1 | inverter, Y = not A | A Y VDD VSS | 3 sites |
| tie_1 | constant high on HI and constant low on LO | HI LO VDD VSS | 4 sites |
| buf_1 | buffer, Y = A | A Y VDD VSS | 4 sites |
| buf_4 | buffer with four times the output stage of buf_1, Y = A | A Y VDD VSS | 8 sites |
| cfgpor_1 | power-on clear, CLR high while the supply is below its release voltage | CLR VDD VSS sub | 82 sites |
| tap_1 | NWell tie to VDD and substrate tie to VSS | VDD VSS | 2 sites |
| fill_1, fill_2, fill_4 | rails and wells only | VDD VSS | 1, 2 and 4 sites |

cfglatch_1 is a static latch. D passes through a transmission gate while WE is high, and a clocked gate closes the loop while WE is low. The inverse of WE is made inside the cell. CLR forces the stored bit low through a NOR in the loop. Q and QN are driven from the loop through output inverters, so a long wire on either output cannot flip the bit. The storage node is named `store` in the CDL.

| CLR | WE | Q | QN |
|---|---|---|---|
| 0 | 1 | D | not D |
| 0 | 0 | held | held |
| 1 | 0 | 0 | 1 |
| 1 | 1 | not allowed | not allowed |

A clear acts only while WE is low. WE must be low for as long as CLR is high, and it must stay low from the falling edge of CLR until the configuration chain has been loaded. A latch that is transparent during a clear keeps whatever its D holds, and random bits on the selects of a routing multiplexer can assert two of them at once and short two routing nets.

cfgmux4_1 passes one of four inputs to Y. Each input has a transmission gate onto a shared node, whose NMOS is driven by Sn and whose PMOS by SnN, and two inverters in series drive Y from that node. A series stack of four small NMOS, one gated by each SnN, pulls the shared node low while no select is asserted, so Y is low and no current flows in an unconfigured or cleared mux. The selects come from the Q and QN outputs of four cfglatch_1, and the legal inputs are those that signoff/wo.toml states with `legal`:

| Selects | Y |
|---|---|
| Sn high and SnN low for exactly one n, every other pair Sm low and SmN high | An |
| every Sn low and every SnN high | 0 |
| a pair with Sn equal to SnN, or two Sn high | not allowed |

Two asserted selects short two routing nets through their transmission gates. This happens only while a new configuration is written over an old one, for the length of one write strobe, because every latch is cleared at power-up.

cfgmux2_1 has one transmission gate for each input onto a shared node, A1's opened by S on its NMOS and SN on its PMOS and A0's the other way round, and two inverters in series drive Y from that node. S and SN must be complementary (`legal` is `S ^ SN` in signoff/wo.toml), and then exactly one gate conducts, so the cell needs no pull-down. The buffered output lets it drive a routing wire or the write strobe of a row of latches.

| S | SN | Y |
|---|---|---|
| 0 | 1 | A0 |
| 1 | 0 | A1 |
| equal | equal | not allowed |

inv_1 is a single inverter with an NMOS of 0.68 um and a PMOS of 1.10 um, the widest that one common-gate column of the row holds. tie_1 drives HI and LO from devices whose gates sit on two inner nodes, hi_gate and lo_gate, which a cross-coupled pair holds at the rails, so no gate of the cell is tied straight to a rail. Use it wherever an input must be held at a constant level.

buf_1 and buf_4 are two inverter stages. buf_1's output stage is the widest single column of the row (0.68 and 1.10 um), and its input stage (0.42 and 0.64 um) keeps its PMOS short, so that the contact of A fits above it under the VDD rail. buf_4's output stage is four such fingers, four times its input stage. They drive routing wires, the clock tree of the configuration chain and the strobe and clear nets of a row of latches, and the routing flow uses them for clock tree synthesis and design repair.

### Power-on clear

cfgpor_1 holds CLR high while the supply ramps up and releases it at about 0.55 to 0.9 V, so every cfglatch_1 wakes cleared on a supply that ramps from 0 V in 100 ns to 1000 us, and no routing multiplexer has two selects asserted. It draws a few microamperes for as long as the supply is on. signoff/cfgpor.toml holds the ramps of 1 us and 1000 us. The ramps of 100 ns and 300 ns come from `signoff sim signoff/cfgpor.toml cfgpor_powerup --at ramp_us=0.1,0.3` on 2026-12-21, which cleared every latch at the nine corners, and from the same bench on the 100 ns ramp with `--corner slow_cold_high_r --samples 30`, which cleared every latch in all 30 mismatch samples. Faster ramps have not been simulated.

| Pin | Direction | Function |
|---|---|---|
| CLR | output | high until the supply passes the release voltage, then low |
| VDD, VSS | supply | rails |
| sub | ground | substrate under the cell, the Metal1 over the cell's own PTap |

The supply is sensed by an rhigh resistor of three bars (0.5 by 22.0 um each, about 215 kOhm at typ) that feeds the diode-connected NMOS MD (1.36/1.0 um in two fingers). MN1 (0.42/2.4 um) mirrors the diode's current against the weak PMOS load MP1 (0.30/4.8 um), whose gate is on VSS. While the supply is low, the mirror wins and the node `trip` stays low. Once MP1's current exceeds the mirrored one, `trip` rises and the inverter MNA and MPA pulls the node `a` low. `a` turns on MPF (0.15/0.5 um), a second load in parallel with MP1, which snaps the edge and gives about 0.2 V of hysteresis (at typ CLR rises again at 0.45 V on a falling supply). A CMOS inverter on the sense node was tried first, but its release moved with both thresholds and exceeded 1.08 V at ss and -40 C, so the comparator sets the release by MP1's threshold.

`a` drives the node `b` through MNB and the long PMOS MPB (0.15/3.6 um), and `b` carries the gates of the output inverter (MN2 0.30/0.13 um, MP2 0.50/0.13 um) and of the MOS capacitor MC (0.60/2.0 um). MPB charges `b` slowly, so CLR stays high for a while after `trip` rises, and on a fast ramp the supply climbs further before the clear ends. At slow_cold_high_r CLR falls at 0.731 V on the 1 us ramp against 0.643 V on the slow sweep. That margin is needed at ss and -40 C, where a buf_4 behind CLR drives its output only from about 0.6 V, and where mismatch moves the release by tens of millivolts. MD, MN1 and MP1 are drawn larger than the release needs to cut that mismatch. Above the release the diode stays on, and its current and the mirrored one set the supply current, which sets the resistor's length.

The resistor's bulk and every NMOS bulk are on `sub`, not VSS, because the kit's LVS deck joins every resistor's bn into one substrate net. The cell carries its own PTap (the `sub` pin) and NTap, has no NWell over its resistor, and keeps a strip of NWell along its right side for a neighbour's PMOS. Its pSD keeps 0.31 um from the resistor's and runs along the whole top edge and down the right side, so that the implant is continuous along a row as with every other cell. At 82 sites it fits between two tap_1 of a row, whose pitch is 84 sites. In a block, tie `sub` to VSS. The test block does this with a global connection and a Metal1 strap from the pin to the VSS rail, and its substrate joins them through the taps too.

cfgpor_1 is judged by `signoff run signoff/cfgpor.toml`, which includes the locked signoff/cfgpor.limits.toml and simulates three benches on the extracted cells at nine corners: typ, and every pairing of ss and ff, -40 C and 125 C, res_wcs and res_bcs. benches/cfgpor_dc.sp sweeps the supply slowly and gives the release, CLR at the full supply and the supply current. benches/cfgpor_ramp.sp ramps the supply from 0 V in 1 us and in 1000 us and gives the release, the time from the supply passing 0.5 V to CLR falling and the CLR edges after the release up to 10 us past the ramp. The release is where CLR falls through half the supply after it has first stood above 80% of a supply of at least 0.3 V. Below about 0.2 V CLR sits near half the supply, and with a load it can cross there, which is no release. Run the benches while you change the cell with

    signoff sim signoff/cfgpor.toml cfgpor_dc
    signoff sim signoff/cfgpor.toml cfgpor_ramp
    signoff sim signoff/cfgpor.toml cfgpor_powerup

The table gives every corner of `signoff run signoff/cfgpor.toml` on 2026-12-21 (build/signoff/cfgpor/spec/values.csv). The specification is a release between 0.45 and 1.0 V, CLR below 0.1 V at the full supply, at most 10 uA, a pulse of at least 20 ns and no glitch.

| Corner | Release, DC (V) | Release, 1 us ramp (V) | Release, 1000 us ramp (V) | Pulse, 1 us ramp (ns) | Current (uA) | Glitches, 1 and 1000 us |
|---|---|---|---|---|---|---|
| typ | 0.658 | 0.719 | 0.659 | 182 | 4.66 | 0, 0 |
| slow_cold_high_r | 0.643 | 0.731 | 0.651 | 214 | 2.65 | 0, 0 |
| slow_cold_low_r | 0.715 | 0.787 | 0.721 | 266 | 4.15 | 0, 0 |
| slow_hot_high_r | 0.731 | 0.792 | 0.731 | 271 | 3.97 | 0, 0 |
| slow_hot_low_r | 0.888 | 0.930 | 0.889 | 398 | 6.09 | 0, 0 |
| fast_cold_high_r | 0.528 | 0.597 | 0.530 | 74 | 3.97 | 0, 0 |
| fast_cold_low_r | 0.602 | 0.657 | 0.604 | 119 | 6.27 | 0, 0 |
| fast_hot_high_r | 0.603 | 0.658 | 0.604 | 120 | 5.75 | 0, 0 |
| fast_hot_low_r | 0.757 | 0.799 | 0.757 | 227 | 8.93 | 0, 0 |

A third bench, benches/cfgpor_powerup.sp, powers up what cfgpor_1 is for, with CLR loaded as in wo_tile. CLR drives a buf_4, a buf_1, an inv_1 and the S pin of a cfgmux2_1, as por_clr does in the tile. The buf_4 drives the CLR of four cfglatch_1 with WE and D low, and the two gates on CLR of twelve more, drawn as in the extracted cfglatch_1. Capacitors add the wire of por_clr (6.5 fF), of the buf_4's output (27 fF) and of the CLR port (3 fF), which is at least what the SPEF of `make block` gives those nets. The four latches drive the selects of one cfgmux4_1 whose inputs follow the supply in sine waves of different periods, and four control latches with CLR tied low run beside them. The supply ramps from 0 V in 1 us and in 1000 us, and every netlist is the extracted one. signoff extracts cfgpor_1 itself, and it reads the other cells from build/extracted (its `spice.include`), where `make extract` leaves them as `signoff extract signoff/wo.toml` writes them. Those cells need the taps of the library's own configuration for their LVS, so run `make extract` before `signoff run signoff/cfgpor.toml`.

Below 0.35 V and while CLR is high, 100 nA is fed into each latch's storage node towards 1, so that every latch wakes set and only a clear can leave Q low, and the current ends as CLR falls. 1 nA, the bias of latch_ramp, left the control latches low at ff and 125 C, where the latch's leakage won through a 1 us ramp. The bench prints the latches whose Q is high when CLR falls or 1 us later (latches_set, at most 0), the control latches whose Q is (control_latches_set, all four) and the supply current 1 us after CLR falls (idd_after_ua, at most 12 uA). When CLR never stood above 80% of the supply, the latches saw no clear and are read at the end of the run. The row latches_cleared_mismatch runs the 1 us ramp in 30 mismatch samples at slow_cold_high_r and slow_cold_low_r. The table gives every corner of the same run.

| Corner | Latches set, 1 us | Control set, 1 us | Current after, 1 us (uA) | Latches set, 1000 us | Control set, 1000 us | Current after, 1000 us (uA) |
|---|---|---|---|---|---|---|
| typ | 0 | 4 | 4.65 | 0 | 4 | 1.96 |
| slow_cold_high_r | 0 | 4 | 2.64 | 0 | 4 | 1.11 |
| slow_cold_low_r | 0 | 4 | 4.16 | 0 | 4 | 2.08 |
| slow_hot_high_r | 0 | 4 | 3.99 | 0 | 4 | 2.31 |
| slow_hot_low_r | 0 | 4 | 6.14 | 0 | 4 | 4.63 |
| fast_cold_high_r | 0 | 4 | 3.97 | 0 | 4 | 1.07 |
| fast_cold_low_r | 0 | 4 | 6.26 | 0 | 4 | 2.03 |
| fast_hot_high_r | 0 | 4 | 6.13 | 0 | 4 | 2.46 |
| fast_hot_low_r | 0 | 4 | 9.32 | 0 | 4 | 4.74 |

In the same run every latch is cleared in all 30 mismatch samples at slow_cold_high_r and at slow_cold_low_r on the 1 us ramp (latches_cleared_mismatch). CLR falls 656 to 711 ns into the ramp at slow_cold_high_r and 702 to 762 ns at slow_cold_low_r, so at a supply of 0.71 V or more.

The release at typ is checked against a hand calculation in tests/cfgpor.test, from square-law fits of MD, MN1 and MP1 and the resistor's sheet resistance. On the schematic the bench gives 0.658 V, within 10% of the calculated 0.669 V, and 4.66 uA at the full supply against 4.53 uA for the resistor's current into the diode and the mirrored current. The same test runs the bench with its edge swapped (CLR rising on a falling supply), which gives 0.446 V and falls outside that band.

### Write strobe

A latch whose WE is high ignores CLR. The write strobe of every cfglatch_1 must therefore be held low for as long as CLR is high, which the test block does with a cfgmux2_1 whose S is the CLR of its cfgpor_1, whose SN is that CLR through an inv_1, whose A0 is the strobe and whose A1 is the LO of a tie_1. That gate opens again as soon as CLR falls, so the driver of the strobe must be reset by the same CLR and must keep the strobe low until the configuration chain has been loaded. doc/block.md shows the gate in the tile and the test that simulates it.

cfgsff_1 is a master-slave flip-flop with transmission gates and clocked feedback. Two inverters make the inverse clock cn and the buffered clock cp inside the cell, and an output inverter drives Q from the slave's storage node. It has no clear, because its content is shifted out before any write. A chain of cfgsff_1 holds without hold buffers: Q of one stage may drive D of the next through abutment, and the chain still shifts correctly when the clock of the second stage is up to 185 ps late at typ and 305 ps at slow (the sff_chain bench in `signoff run signoff/wo.toml`, against a specification of at least 50 ps).

## Characterisation

The timing views come from ngspice runs of the netlist that `signoff extract` writes for each cell (build/extracted/NAME.spice). signoff simulates that same netlist again when it judges the tables, and an extraction of your own can differ from its runs by more than the 5% that it allows. Two corners follow the kit's own Liberty, so that every table can be read next to the kit's at the same point:

| Corner | Models | Supply | Temperature | Liberty |
|---|---|---|---|---|
| typ | mos_tt, res_typ | 1.20 V | 25 C | lib/wo_typ_1p20V_25C.lib |
| slow | mos_ss, res_typ | 1.08 V | 125 C | lib/wo_slow_1p08V_125C.lib |

The index values are read from the kit's Liberty of the same corner and never typed. Each cell takes the seven slews and seven loads of its nearest kit cell's own delay tables (cells/nearest.tcl names that cell): slews from 18.6 ps to 2.507 ns for every cell, and loads from 1 fF to 300 fF, or to 1.2 pF for buf_4, which takes those of sg13g2_buf_4. A kit cell with no delay table (a tie cell) leaves the template's values. Setup, hold and pulse width take four slews from the kit's constraint templates. Delays are taken between the 50% points and slews between 20% and 80%. The input is a straight ramp whose 20 to 80% time is the index value (slew derate 1), as in the kit.

`make char` runs `wo::char` once for each cell and corner, in parallel, and then merges the cell groups into the two Liberty files in build/lib with a header in the form of the kit's (units, thresholds, operating conditions, voltage map and pg_pin groups). The merge puts in each cell's area from build/lef/wo.lef, so a cell group holds no area and a deck runs again only when the cell's extracted netlist, its cells/NAME/char.tcl, the characteriser (the char files and liberty_write.tcl in tcl/wo, and scripts/char.tcl) or the kit's Liberty of that corner changes. A recipe change that leaves the netlist as it was rebuilds the GDS, the LEF and the merged Liberty, and runs no deck. A combinational output takes its function from the `assign` of cells/NAME/NAME.v, and the latch and flip-flop groups are given in cells/NAME/char.tcl. The cells with no logic (tap_1 and the fill cells) are listed with their area only. You can also run one cell from tclsh or from Magic's prompt:

    lappend auto_path tcl
    package require wo
    wo::char cfgsff_1 -corner slow

`wo::char` reads the cell's arcs from cells/NAME/char.tcl, writes one deck to build/char/NAME/CORNER/NAME.sp whose control block loops over those arcs and over the slews and loads, and runs it in one ngspice session with one thread. It prints the cell, corner, arc and points done as the results arrive. A missing, garbled or surplus result line, an ngspice error or a failed measure stops it with that line's text, and it writes no Liberty for that cell. The simulator runs with Gear integration and a truncation error tolerance of 0.15, because runs with the trapezoidal rule missed a flip-flop that switches in the middle of a slow clock ramp and gave supply currents far off at the ends of a window.

| Figure | How it is taken |
|---|---|
| delay, slew | one transient per slew and load gives both output edges, the other outputs unloaded |
| side state | each arc is timed in the slowest state that the `legal` statement allows, picked by total delay at the largest slew and least load |
| setup, hold | a search of the data edge's offset from the clock edge down to a bracket of 5 ps, seeded from the points already found, with the output on the least load |
| pulse width | the same search on the pulse, from a pulse as wide as its own ramp |
| internal energy | charge from VDD over the edge's window, less the charge metered into the load on a rise and less the mean leakage, times the supply |
| leakage | static power from the supply and from every input held high, each source's mean current over the last 2 us of a 20 us hold after the state is written times its voltage, as the kit counts it |
| capacitance | charge from the pin's source over the swing, in every legal state of the other inputs that cells/NAME/char.tcl lists, and the largest of them for each edge |

Each cells/NAME/char.tcl gives the cell's `legal` statement, the same one as signoff/wo.toml (tests/char.test holds the two equal). `wo::char` refuses a description in which any stimulus starts in or passes through a state that the statement excludes, and it names the entry, the side state and the event. A constraint's moving edge can pass its fixed edge during the search, so both orders are checked. For cfgmux4_1 the capacitance of each data input is taken with every select pair asserted in turn and with none, at every level of the other three inputs (40 states), and that of each select pin from the no-select state at every level of the four inputs (16 states). In the typ Liberty that `make char` wrote on 2026-12-20, S0 has 1.201 fF, drawn with A0 low, where the earlier Liberty gave the 0.630 fF drawn with A0 high. The deck tests/cases/capacitance/cfgmux4_1_select.sp, written apart from `wo::char` and run with `sh tests/cases/capacitance/run.sh` after `make extract`, gives 1.2005 fF for S0 with A0 low and 0.629 fF with A0 high.

A setup, hold or pulse width is the passing end of a bracket at most 5 ps wide (`wo::char::resolution`) between a passing and a failing offset of the moving edge from the fixed one. The full bracket runs from -0.5 ns to 1.0 ns, each end widened by a quarter of the sum of both ramps, and a pulse's from 1.02 times its ramp to 1.0 ns plus twice its ramp. A point passes when the output crosses 50% towards its new level by 1.1 times its nominal delay and ends within 10% of its rail. For the hold of cfglatch_1, whose output must not move, a point passes while Q stays within 10% of its rail from the first of the two edges on. The nominal delay is that from the edge the output follows, at the passing end of the full bracket. It is measured once for each slew of that edge, because in the tables of the earlier search the other pin's slew moved it by at most 0.5 ps.

The search of each point after a table's first starts at a seed from the points already found: the plane through its three found neighbours, or a straight line along the first row and the first column. From there it steps away in steps of 40 ps that double until the threshold is bracketed (`wo::char::seed_margin`; the seed misses the values of the earlier search by 36 ps in the median). Every run also gives a score, zero at the threshold and positive on the passing side: the logarithm of the output's progress at the deadline over what is left to the level that it reaches at the passing end, or for the hold of cfglatch_1 that of the band over Q's excursion. Once a score is informative, each run is placed just across the estimate of the threshold that the scores give, so that the bracket closes from both sides. A table's first point, which has no seed, and any point whose scores give no estimate, are halved instead. A pulse can be no narrower than its own ramp, and where the narrowest pulse already works the table gives that width, much as the kit's tables give the ramp.

A table may run no more transients than a plain bisection of each of its points to 5 ps would, both bracket ends included (`wo::char::constraint_budget`), and the deck stops with an error beyond that. Each deck's transients are counted from those budgets before it runs and must stay under 1,300 (`wo::char::ceiling`), which tests/char.test checks for every cell.

The Verilog models in verilog/wo.v keep the function of cells/NAME/NAME.v and add a specify block whose delays come from the typ Liberty at the second slew and the second load of each cell's own table (96.6 ps and 23.4 fF, or 93.6 fF for buf_4, whose loads are those of sg13g2_buf_4), and whose setup, hold and pulse widths come from the second slew of the constraint tables (516.4 ps). `make update-views` copies both Liberty files to lib/ and the models to verilog/, where signoff/wo.toml reads them.

### Energy and capacitance against the kit's

wo and the kit book the energy of a cell in different groups, so their tables can't be read one to one. wo takes the energy of a delay arc from the supply charge over the whole edge, so the energy of the input stage that the related pin drives is booked in the arc. Its input-pin groups hold only edges that leave the output still, each with a `when`. The review that compared `wo::char` with the kit's typ Liberty on three kit cells read the kit as booking the input stage's energy in input-pin groups without a `when` and splitting the output's own capacitance evenly between the rise and fall energies of its arcs. An input capacitance of wo is the largest over the side states that cells/NAME/char.tcl lists, where the kit gives one value. A comparison with the kit's cells must therefore compare energy as the sum of a rise and a fall with the input-pin energy added on both sides, and give a capacitance with the state it was taken in. Leakage is taken in both as the static power from every source.

### Reference test against the kit

The characteriser is checked against the kit's own Liberty on one kit cell. `make reference` extracts sg13g2_inv_1 from the kit's GDS and CDL with `signoff extract` (configuration tests/cases/reference/kit.toml, which reads both from $PDK_ROOT at run time) and characterises the netlist with `wo::char` at typ on the kit's index values. It then compares every delay and transition entry and each leakage state with sg13g2_stdcell_typ_1p20V_25C.lib, also read from the kit at run time. The cell's description and functional model are in tests/cases/reference/cells/sg13g2_inv_1/. They are copied into a scratch project under build/reference/project, and `wo::char` runs with its root there, so the inverter never enters cells/, lib/, signoff/wo.toml or build/lib. `make test` runs the target after the library is built and before the block. It needs no `make char` and takes about 5 s.

Each entry is compared as (wo - kit) / kit, in ns and pF whatever units the two files use. One line is printed for each of cell_rise, cell_fall, rise_transition and fall_transition and for each leakage state, with the median and the largest difference and the point where the largest occurs. The target fails when a median lies more than 5% from the kit or a leakage state more than 10%. The largest differences are printed but not bounded. A missing cell or table, a leakage state of the kit that wo's group lacks, an index or threshold that differs between the files, and a number that is garbled or not finite stop the comparison with an error. The comparison is `wo::reference::compare` in tcl/wo/reference.tcl, and tests/reference.test checks it on the small Liberty files in tests/cases/reference/. To write the run's files elsewhere, use `tclsh scripts/reference.tcl OUT`.

The run of `make reference` on 2026-12-20 took 4.8 s and gave these figures:

| Kind | Median | Largest | Where the largest is |
|---|---|---|---|
| cell_rise | -3.33% | -9.35% | slew 96.6 ps, load 23.4 fF |
| cell_fall | -4.57% | -12.65% | slew 96.6 ps, load 23.4 fF |
| rise_transition | -2.94% | -12.88% | slew 2.5074 ns, load 300 fF |
| fall_transition | -4.00% | -18.16% | slew 1.263 ns, load 180 fF |
| leakage A&!Y | -4.80% | | 78.51 pW against 82.47 pW |
| leakage !A&Y | -13.91% | | 37.48 pW against 43.54 pW |

The delay and transition medians are within their limit. The leakage state !A&Y is 13.9% below the kit's figure, past its 10% limit. With A low no input is held high, so the figure is the static power from VDD alone, and an operating point of the extracted netlist gives the same 37.48 pW. The state is a listed miss in scripts/reference.tcl, which prints it with its reason and does not fail the target on it, and it reports a listed miss that starts to pass. Any other state or median past its limit fails the target and `make test`. You can find the run's Liberty in build/reference/wo_reference_typ.lib, the extraction log in build/reference/extract.log and the ngspice log in build/reference/project/build/char/sg13g2_inv_1/typ/.

## Test block

`make block` places and routes wo_tile, a block of 16 cfgsff_1, 16 cfglatch_1, 4 cfgmux4_1, the write-strobe gate (cfgmux2_1, inv_1 and tie_1), a cfgpor_1 whose CLR clears the latches through a buf_4 and leaves the tile as its CLR output, and buffers on the strobe, the clear and the outputs, with taps and fill, in OpenROAD-flow-scripts with the project's platform wo-sg13g2 (block/platform/wo-sg13g2). It reads the views that `make` built and leaves build/block/6_final.odb and build/block/6_final.gds, which signoff's routed check judges: the block uses every row cell as it is drawn, and its GDS is clean in the kit's DRC and matches in LVS. Every step of the flow runs except antenna repair, which needs a diode cell: clock tree synthesis and design repair with buf_1 and buf_4, timing repair with pin swapping off, port buffering and tie insertion with tie_1. The netlist's buffers and multiplexers are dont-touch, and after the flow `make block` holds the routed database to the netlist instance by instance and pin by pin (scripts/routed.tcl). It also times the routed tile with OpenSTA at typ and slow. doc/block.md describes the tile, the platform, the flow steps and the results. `make study-chain` places and routes a chain of 256 cfgsff_1 with and without a clock tree (studies/chain), outside `make test`.

## Substrate rule

The kit's KLayout LVS deck joins the bn of every resistor to the PWell, which is one region under the whole chip. A cell whose layout holds a resistor, in itself or in a subcell, is therefore extracted with one more pin, the substrate, even where no shape or label marks it. Its schematic must carry that net as a port, named `sub`, from the resistor's bn up through every level of the hierarchy. cfgpor_1 does this, and so must every cell of yours that contains a cfgpor_1. Inside the hierarchy the deck matches the substrate pin by its connections, so a subcell needs no label for it. The top level is compared by name, so your top layout must hold a PTap whose Metal1 carries a pin labelled `sub`. A block that also holds taps to VSS, as wo_tile does, must join `sub` to VSS in its netlist.

substrate/ holds the test block `substrate_top`: the cell `por_pair` with two cfgpor_1 abutted in one row, and left of it a column of two sites with an NTap tied to VDD and a PTap whose Metal1 is the `sub` pin. It holds no tap_1, so its substrate is a net of its own. Its recipe is substrate/layout.tcl, which reads build/gds/cfgpor_1.gds as it is, and its hand-written schematic is substrate/substrate_top.cdl, which includes cfgpor_1's own CDL.

    make substrate

draws the block in Magic from the built cfgpor_1, whose GDS already holds the rhigh layers, writes the schematic in the form that the deck reads (an rhigh as an R element) and runs the kit's run_lvs.py in deep mode in build/substrate/lvs, never with `--ignore_top_ports_mismatch`. run_lvs.py exits 0 when the netlists differ, so `make substrate` reads the deck's own log and passes only on its line `Congratulations! Netlists match.` A log of netlists that don't match, a log without the line or with it twice, a missing log and a missing lvsdb fail. The command prints its progress on lines that begin with `substrate:`.

Two mistakes are planted by the faults of signoff/cfgpor.toml, and `make substrate` fails on each with `substrate: the netlists of substrate_top do not match`:

| Fault | Mistake |
|---|---|
| substrate_global_sub | the schematic joins the substrates through the global net `sub!` and has no `sub` port. The subcells can match, but the top level lacks the pin |
| substrate_label | the layout's `sub` label is text on the substrate beside the tie, not a port on the PTap's Metal1. The deck attaches no text to the substrate, so the top level has no `sub` pin |

## Requirements

The project uses these tools where they are installed and copies none of their files.

| Tool | Version on this machine | Where | Used for |
|---|---|---|---|
| Magic | 8.3.629 | /usr/local/bin/magic | recipes, .mag, GDS and LEF |
| IHP SG13G2 kit | 0.3.0 | $PDK_ROOT/ihp-sg13g2 (PDK_ROOT is /opt/pdk) | Magic technology, device generators, rule values |
| KLayout | 0.30.8 | /usr/local/bin/klayout, and the `klayout` module of $PYTHON_EXE | the kit's DRC deck, and the rhigh layers of a cell's GDS |
| netgen | 1.5.321 | /usr/local/bin/netgen | LVS |
| ngspice | 45 | /usr/local/bin/ngspice | simulation of extracted netlists |
| tclsh | 8.6.16 with tcllib 2.0 and tcltest 2.5 | /usr/bin/tclsh | test suite, and tcllib's json for the kit's rule table |
| GNU make | 4.4.1 | /usr/bin/make | build |
| OpenROAD | 26Q2 | /usr/local/bin/openroad | the routed test block, with OpenSTA (/usr/local/bin/sta) |
| OpenROAD-flow-scripts | | $FLOW_HOME (/opt/orfs/flow) | the flow of the routed test block and the kit's platform files it reads |
| signoff | | /usr/local/bin/signoff | sign-off (`signoff help`) |
| Icarus Verilog | 13.0 | /usr/local/bin/iverilog and vvp | the tile test (`make tile`) |

The CI script also needs python3, yosys, git, timeout and patch. It installs tcllib from Debian's packages when tclsh cannot load it, and Debian's iverilog when iverilog or vvp is missing.

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. It is not a sign-off.

## Building and testing

On a fresh machine you need two commands:

    make
    make test

`make` builds every cell into build/. It runs one Magic batch job per cell, which writes build/gds/NAME.gds and build/mag/NAME.mag, and then runs `wo::views` over every cell, which writes build/lef/NAME.lef and build/cdl/NAME.cdl for each cell and the library views build/lef/wo.lef (the `dense7` SITE and every cell) and build/cdl/wo.cdl. `make extract` runs `signoff extract` for the netlists in build/extracted, and `make char` characterises them into build/lib. The last views are the Verilog models build/verilog/wo.v and the area report build/doc/area.md, which compares every cell with its nearest kit cell in the kit's LEF. Each job keeps its log in its own run folder (build/cells/NAME/magic.log, build/views/magic.log and build/char/NAME/CORNER/ngspice.log), and the last lines of a Magic log are printed when a job fails. `make char` runs as many ngspice sessions at a time as the machine has cores, or `JOBS` if you set it.

`make test` runs the tcltest suite (tests/all.tcl), whose tests/magic.test drives `wo` in Magic batch sessions on copies of the project under build/tests/magic, then the build, the reference test on the kit's inverter (`make reference`), the tile test in Icarus Verilog (`make tile`), `make block`, `make substrate` and then `signoff run signoff/wo.toml`, which checks drc, abutment, lvs, pex, lef and original on the built cells, simulates the benches in benches/ on the extracted cells at the typ and slow corners, judges the Liberty and Verilog views against fresh ngspice runs (logic, liberty and arcs), and checks the routed block (routed). It then runs `signoff run signoff/cfgpor.toml`, which judges cfgpor_1 at its nine corners, and fails when either run fails. signoff writes its reports to build/signoff/wo/report.json and build/signoff/cfgpor/report.json. A whole run takes minutes.

`make` and `make test` write only under build/. The committed views are changed by exactly one target:

    make update-views

It copies build/lef/wo.lef to lef/wo.lef, build/doc/area.md to doc/area.md, the two Liberty files to lib/ and build/verilog/wo.v to verilog/wo.v, and nothing else calls it. After you change a recipe, a schematic or a characterisation, run it and commit the views together with the change, because `signoff run` fails when a committed view differs from the one just built (Liberty figures by more than 1% or 0.5 ps). `make clean` removes build/.

CI runs `bash .ci/run` in a fresh clone. The script checks that every tool and the kit are present, installs tcllib and Icarus Verilog when needed, runs `make test` with a time limit of 55 minutes, and prints the open items at the end. It prints the time of each step and exits with the status of `make test`.

## Drawing a cell by hand

Start Magic from the repository root with the kit's rc file:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

Note that this kit names its rc file ihp-sg13g2.magicrc. Magic starts with its technology `minimum` when it cannot find the rc file, and the package then refuses to load and names the rc file to use. At Magic's Tcl prompt, load the package and build a cell:

    lappend auto_path tcl
    package require wo
    wo::cell cfglatch_1

`wo::cell` runs cells/cfglatch_1/layout.tcl in a fresh cell and writes build/mag/cfglatch_1.mag and build/gds/cfglatch_1.gds under the repository root. It takes the ports from the cell's CDL, in the order of the `.SUBCKT` line and with the directions of the `*.PININFO` line. VDD and VSS are labelled on the rails, and every other port must be drawn by the recipe with `wo::pin`.

A recipe starts with `wo::template dense7 -sites N`, which prints the site, rails, tracks, well and implant edges and device bands of the template and draws the frame, and then places devices and metal. Lengths are in um on the 5 nm grid. A device must lie in its band of the template (NMOS from 0.27 to 0.95 um, PMOS from 1.57 to 2.67 um, a substrate tie below the NWell edge and an NWell tie above it) and keep the template's side clearance of 0.105 um from both sides of the frame. `wo::device` refuses one that does not, before it draws anything. A recipe that fails leaves no view and no scratch cell behind.

| Command | What it does |
|---|---|
| `wo::template NAME ?-sites N? ?-psd yes\|no?` | loads templates/NAME.tcl, checks it against the kit's rules and prints its values, and with `-sites` (at least 1) draws the rails, NWell and pSD of a frame N sites wide |
| `wo::device KIND -w W ?-l L? ?-ng N? ?-m M? ?-x X? ?-y Y? ?-sd D? ?-pitch P?` | draws one device (`nmos` and `pmos` through the kit generator, `nstack` and `pstack` as series stacks with uncontacted diffusion, `ptap` and `ntap`, which need `-l` and `-y`, and `rhigh`, section Resistors) and returns its gate, poly, source-drain and Activ boxes as a dict. Without `-x` the device is placed at the first free x of its band (section Placing devices). `-x` is the centre of the first gate, or the lower-left corner of a tap, `-m` the number of copies of an `nmos` or `pmos` side by side, `-sd` the distance from a gate centre to its contacts and `-pitch` the gate pitch of a stack |
| `wo::cell NAME` | runs cells/NAME/layout.tcl, labels the ports, sets the LEF class, site and symmetry, and writes the .mag and GDS into build/ |
| `wo::views ?NAME ...?` | writes the LEF and CDL of each named cell, or with no name of every cell with a recipe and the library views (section Views of one cell) |
| `wo::char NAME ?-corner typ\|slow?` | characterises the extracted cell at one corner into build/lib/CORNER/NAME.lib (section Characterisation) |
| `wo::rect LAYER X1 Y1 X2 Y2` | paints one rectangle on the grid and returns its box |
| `wo::poly_contact X Y ?h\|v?` | draws a poly contact with its poly pad and Metal1, whose end caps run horizontally or vertically |
| `wo::via1 X Y` | draws a Via1 as the kit's Via1_XX with its Metal1 and Metal2 pads |
| `wo::strap X Y1 Y2 ?LAYER?` | draws a vertical strap of the least width of its layer (Metal1 by default, or Metal2) centred on X |
| `wo::rail VSS\|VDD X Y` | draws a Metal1 strap from a contact at X, Y to the VSS rail below or the VDD rail above |
| `wo::gate X Y1 Y2 ?L?` | draws gate poly of length L (0.13 um by default) centred on X, for a gate that crosses the band or runs on to a contact |
| `wo::pin PORT BOX ?LAYER?` | paints the pin shape of a port (Metal1 by default) for `wo::cell` to label |
| `wo::class CLASS` | sets the LEF class of the cell (`CORE`, `{CORE WELLTAP}` or `{CORE SPACER}`) |

### Placing devices

When you leave out `-x`, `wo::device` places the device at the first free x of its band. In an empty band its Activ starts at the template's side clearance (0.105 um in dense7). Otherwise it starts 0.21 um (the kit's Act.b) right of the rightmost Activ already in the band. Magic is asked for that Activ at the time of the call, so every diffusion, tap and transistor counts, including shapes you painted by hand, and the order of your calls is the order along the row. The bands are the ones given above, so a substrate tie placed after an NMOS lands right of it, and an NWell tie lands right of the PMOS. When you give `-x`, the device is placed as before, with X as the centre of the first gate of an `nmos`, `pmos`, `nstack` or `pstack` and as the lower-left corner of the Activ of a `ptap` or `ntap`.

`-m M` draws M copies of an `nmos` or `pmos` side by side along the row, each on its own Activ with its contacts, 0.21 um apart. Every copy is checked against the frame and the band before anything is drawn, so a command whose last copy does not fit draws nothing. The other kinds take only `-m 1`, and `-m` must be a whole number of at least 1. For example, in a recipe that starts with

    wo::template dense7 -sites 4
    wo::device nmos -w 0.5 -ng 2

the two-finger NMOS is placed with its Activ from x = 0.105 to 1.425 um. In a frame of 7 sites, `wo::device pmos -w 0.8 -ng 2 -m 2` draws two such PMOS, with their Activ from 0.105 to 1.425 um and from 1.635 to 2.955 um. In the frame of 4 sites the second copy does not fit, and the same command is refused.

The dict that `wo::device` returns holds these boxes, in um:

| Key | Contents |
|---|---|
| `gate` | gate boxes of every copy, left to right |
| `poly` | poly boxes of every copy, left to right |
| `sd` | source and drain contact boxes of every copy, left to right |
| `activ` | one box over the Activ of every copy |
| `copies` | one dict per copy with its own `gate`, `poly`, `sd` and `activ` (`nmos` and `pmos` only) |

### Resistors

`wo::device rhigh -l L -x X -y Y ?-w W? ?-m M?` draws M straight rhigh bars of width W (0.5 um by default, the least) and body length L through the kit's generator `sg13g2::rhigh_draw`, turned to run along the row. X is the left end of the poly heads and Y the bottom of the first bar, and further bars are stacked upwards at the least poly space of 0.18 um. The bars are left unjoined, so you wire them in series or in parallel with Metal1 between the contacts that the returned dict gives as `left` and `right` (one box per bar), next to `body` and `poly`. The poly must keep 0.565 um from each side of the frame, so that its EXTBlock keeps 0.31 um from a neighbour's pSD, and `-ng` must be 1. The schematic gives each bar as its own rhigh with `b=0`.

Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), so `wo::cell` runs scripts/rhigh_layers.py on the GDS of every cell that holds an rhigh body. The script adds both layers, equal to the resistor's pSD, over every PolyRes body, leaves a GDS without one unchanged, and removes the GDS and fails the command when a body has no pSD, when that pSD also covers Activ or when the file can't be read. The kit's DRC deck takes a body without nSD for an rppd and never applies the rhigh rules to it, so this step is needed for the DRC as well as for the device.

### Views of one cell

`wo::views NAME ...` writes the views of each named cell from that cell alone: build/lef/NAME.lef, a LEF file with the cell's MACRO, and build/cdl/NAME.cdl, a copy of cells/NAME/NAME.cdl. It leaves build/lef/wo.lef and build/cdl/wo.cdl as they are, because only `wo::views` with no name (the run that `make` makes) writes the library views. Every name is checked first, and a name without a recipe or without its build/mag/NAME.mag stops the command before it writes anything. In a session where `wo::cell` built the cell, the views are written from the cell in memory, which is what `wo::cell` saved:

    wo::cell cfgmux4_1
    wo::views cfgmux4_1

The Verilog model and the datasheet of a cell are not written by `wo::views` yet. The Verilog models come from `make views`, and the datasheets are not written yet (`library:views:datasheets`).

## Files

| Folder | Contents | Committed |
|---|---|---|
| tcl/wo/ | the package `wo` | yes |
| templates/ | row templates (dense7.tcl) | yes |
| cells/NAME/ | layout.tcl (recipe), NAME.cdl (hand-written schematic), NAME.v (functional model), char.tcl (arcs to characterise) | yes |
| cells/nearest.tcl | the nearest kit cells of each cell and its area target | yes |
| scripts/ | the Magic batch script that `make` runs, the rhigh layer step of the GDS, and the scripts for characterisation, the reference test, the Verilog models, the area report and the delay table | yes |
| benches/ | ngspice decks that `signoff run` simulates on the extracted cells, among them the supply sweep and ramps of cfgpor_1 | yes |
| block/ | the test block wo_tile (netlist, SDC, ORFS configuration and timing script) and the ORFS platform wo-sg13g2 | yes |
| substrate/ | the substrate test block: recipe (layout.tcl), schematic (substrate_top.cdl) and the run of the kit's LVS (run.tcl) | yes |
| studies/template/ | the row template study that `make study` runs | yes |
| lef/ | wo.lef, written only by `make update-views` | yes |
| lib/ | wo_typ_1p20V_25C.lib and wo_slow_1p08V_125C.lib, written only by `make update-views` | yes |
| verilog/ | wo.v, written only by `make update-views` | yes |
| signoff/ | wo.toml and cfgpor.toml, their locked limits files and the pending list | yes |
| tests/ | tcltest files, with their own inputs in cases/, inputs taken from elsewhere in fixtures/ and fault patches in faults/ | yes |
| doc/ | the row template (template.md), the area report (area.md, written only by `make update-views`), the test block (block.md), the design review table (design_review.rst) and the CI times (ci.md) | yes |
| build/ | everything that is built | never |

### The package's files

| File in tcl/wo | Contents |
|---|---|
| wo.tcl, pkgIndex.tcl | the package, which loads the files below |
| util.tcl | messages, option and grid checks, painting and file helpers |
| template.tcl | row templates and the kit's rule values |
| draw.tcl, device.tcl | drawing helpers and `wo::device` |
| cell.tcl, views.tcl | `wo::cell` and `wo::views` |
| area.tcl | the area report |
| char.tcl | `wo::char`, the corners and settings, the kit's index values, the ngspice run and the library merge |
| char_arcs.tcl | the language of cells/NAME/char.tcl and the legal input states |
| char_deck.tcl | the deck: netlist, stimuli, windows and edge measures |
| char_measures.tcl | the control blocks of delay, power, capacitance, leakage and constraints |
| char_output.tcl | the reader of ngspice's output |
| liberty_read.tcl, liberty_write.tcl | the Liberty reader, and the writer of cell groups and the library header |
| reference.tcl | the comparison of a characterised kit cell with the kit's Liberty |
| verilog.tcl | the Verilog models with specify delays |
| substrate.tcl | the schematic of the substrate test block for the kit's LVS deck, and the verdict read from the deck's log |

## Open items

Everything that is not built or not met yet is listed in signoff/pending, one row each with its key and its reason. signoff still runs and prints the checks under those rows, and the CI script prints the whole list at the end of every run. A row is removed as soon as nothing under it fails.

## Results

| Figure | Value | Run |
|---|---|---|
| cfglatch_1 | 13 sites, 6.24 x 2.94 um, 18.3456 um2, 59.5% of sg13g2_dlhq_1 (target at most 75%) | `make views`, the area report |
| cfgmux4_1 | 18 sites, 8.64 x 2.94 um, 25.4016 um2, 66.7% of sg13g2_mux4_1 (target at most 85%) | the same |
| cfgsff_1 | 15 sites, 7.20 x 2.94 um, 21.168 um2, 43.2% of sg13g2_dfrbpq_1 (no target) | the same |
| cfgmux2_1 | 9 sites, 4.32 x 2.94 um, 12.7008 um2, 70.0% of sg13g2_mux2_1 (target at most 85%) | the same |
| inv_1 | 3 sites, 1.44 x 2.94 um, 4.2336 um2, 77.8% of sg13g2_inv_1 (no target) | the same |
| tie_1 | 4 sites, 1.92 x 2.94 um, 5.6448 um2, 38.9% of sg13g2_tiehi and sg13g2_tielo together (no target) | the same |
| buf_1 | 4 sites, 1.92 x 2.94 um, 5.6448 um2, 77.8% of sg13g2_buf_1 (no target) | the same |
| buf_4 | 8 sites, 3.84 x 2.94 um, 11.2896 um2, 77.8% of sg13g2_buf_4 (no target) | the same |
| cfgpor_1 | 82 sites, 39.36 x 2.94 um, 115.7184 um2, no kit cell. Release from 0.528 to 0.930 V and at most 8.93 uA over nine corners, and every latch cleared in 30 mismatch samples at ss and -40 C on the 1 us ramp | the same, and `signoff run signoff/cfgpor.toml` on 2026-12-21 |
| late clock that a cfgsff_1 chain tolerates | 185 ps at typ, 305 ps at slow | `signoff run signoff/wo.toml`, figure sff_chain.skew_ps |
| tap pitch | 84 sites clean, 85 sites LU.a | `make study` |
| transients per deck | cfglatch_1 757 at typ and 754 at slow, cfgmux4_1 880, cfgsff_1 510 and 507, cfgmux2_1 245, inv_1 52, tie_1 1, buf_1 52, buf_4 52, cfgpor_1 1 (counted at most 1,185, 880, 930, 245, 52, 1, 52, 52 and 1, ceiling 1,300) | `make char` on 2026-12-21 |
| wo_tile, routed | 293 instances with cfgpor_1, core 44.64 x 44.10 um at 56% utilisation, DRC clean and LVS matched; chain hold slack 0.190 ns at typ and 0.305 ns at slow through a clock tree of three buf_4, with 0.003 ns of skew at typ and no hold buffer | `make block` and `signoff run` on 2026-12-21, doc/block.md |

The main delay of each cell with an arc at typ is given below next to the same arc of its nearest kit cell, at the kit's second slew (96.6 ps) and a 10 fF load, interpolated in each table. The table is the output of `tclsh scripts/delays.tcl lib/wo_typ_1p20V_25C.lib` with the kit's typ Liberty, for the Liberty that `make char` wrote on 2026-12-20 and that is committed in lib/.

| Cell | Arc | Kit cell | Edge | wo (ps) | Kit (ps) | wo/kit |
|---|---|---|---|---|---|---|
| cfglatch_1 | D to Q | sg13g2_dlhq_1 | rise | 173.5 | 236.9 | 0.73 |
| cfglatch_1 | D to Q | sg13g2_dlhq_1 | fall | 150.6 | 212.2 | 0.71 |
| cfgmux4_1 | A0 to Y | sg13g2_mux4_1 (A0 to X) | rise | 174.1 | 202.5 | 0.86 |
| cfgmux4_1 | A0 to Y | sg13g2_mux4_1 (A0 to X) | fall | 140.9 | 223.9 | 0.63 |
| cfgsff_1 | CLK to Q | sg13g2_dfrbpq_1 | rise | 283.8 | 220.3 | 1.29 |
| cfgsff_1 | CLK to Q | sg13g2_dfrbpq_1 | fall | 233.8 | 213.9 | 1.09 |
| cfgmux2_1 | A0 to Y | sg13g2_mux2_1 (A0 to X) | rise | 135.1 | 140.8 | 0.96 |
| cfgmux2_1 | A0 to Y | sg13g2_mux2_1 (A0 to X) | fall | 134.4 | 159.1 | 0.84 |
| inv_1 | A to Y | sg13g2_inv_1 | rise | 69.9 | 75.0 | 0.93 |
| inv_1 | A to Y | sg13g2_inv_1 | fall | 67.2 | 71.1 | 0.94 |
| buf_1 | A to Y | sg13g2_buf_1 (A to X) | rise | 105.0 | 109.6 | 0.96 |
| buf_1 | A to Y | sg13g2_buf_1 (A to X) | fall | 106.1 | 108.2 | 0.98 |
| buf_4 | A to Y | sg13g2_buf_4 (A to X) | rise | 101.9 | 120.0 | 0.85 |
| buf_4 | A to Y | sg13g2_buf_4 (A to X) | fall | 107.2 | 106.2 | 1.01 |

cfgsff_1 is slower than the kit's flip-flop because every device in it is 0.42 or 0.52 um wide, which keeps it at 15 sites. inv_1's devices (0.68 and 1.10 um) are narrower than those of sg13g2_inv_1 (0.74 and 1.12 um), because a common-gate column of the row holds no wider NMOS, and its lead over the kit's table comes from the two characterisations rather than from the devices. The kit's inverter as `make reference` characterises it gives 70.2 ps rise and 64.7 ps fall at the same point, so against that run inv_1 is 0.4% faster in rise and 3.9% slower in fall. The full comparison of delay, slew, capacitance, leakage and energy with the kit's cells is not written yet (`library:report:compare`).

doc/area.md holds the whole area report. cfglatch_1 has 16 transistors in 13 sites, against the plan's aim of 12. Its diffusion is broken three times (after the strobe inverter, after the clocked NOR and before the Q inverter), and each break costs about one site. cfgmux4_1 has 16 transistors in 18 sites, against the plan's aim of 16. Its gates and input straps sit over Metal2 tracks so that every one of its 17 signal pins can be reached, which spreads each transmission-gate chain over four tracks. cfgsff_1 has 22 transistors in 15 sites, against an aim of 20. buf_1 takes the plan's 4 sites. buf_4 has 8 sites against an aim of 7, because its input stage keeps its own Activ, so that A's pin can land in the band, and the net between the stages needs a contact in the gap before the four fingers. cfgmux2_1 has 8 transistors in 9 sites, against an aim of 8. S meets its two gates in opposite bands (the NMOS of A1's gate and the PMOS of A0's), and SN the other way round, so one of them must leave the band: S runs in poly along the top edge and down a gap left of the gates, and that gap and the four Metal2 tracks of the chain cost the extra site. tie_1 has 4 transistors in 4 sites, against an aim of 3. Its two output devices and the cross-coupled pair that drives their gates need two contacted gates in each band, 1.53 um with the side clearance, and three sites hold one. The time of each step of `make test` is in doc/ci.md.

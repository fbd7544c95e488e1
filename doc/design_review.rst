Design review
=============

The wo cells and their build follow the plan as it was changed after *Design review of the wo plan*. The first part of that review found thirteen ways in which the first plan failed. Its section "Review of the plan's changes for the rest of the core" then worked cases through the parts that are still to be built, and found five more, numbered 14 to 18. The first two tables give each finding with the fix that the plan now carries and with what in this project covers it or will cover it.

This release contains tap_1, fill_1, fill_2, fill_4, cfglatch_1, cfgmux4_1, cfgsff_1, cfgmux2_1, inv_1, tie_1, buf_1, buf_4 and cfgpor_1, the dense7 template with its DRC study, the area report against the kit's cells, the Liberty views at typ and slow with the Verilog models, the routed test block wo_tile, ``signoff run signoff/wo.toml`` with the drc, abutment, lvs, pex, lef, original, routed, logic, liberty and arcs checks on the built cells and the benches of the project, ``signoff run signoff/cfgpor.toml``, which judges cfgpor_1 at its nine corners, and the substrate test block with ``make substrate``. ``wo::template`` holds the row values to the kit's rule table each time it reads a template, and refuses a set that breaks one of its limits. Where the test of a row does not exist yet, the row says so and names the key in signoff/pending that keeps it open.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run in this project
   * - 1
     - cfgpor_1 raised CLR, but no cell had a CLR input. The latches powered up at random, and in 11 of the 16 states of four select latches a cfgmux4_1 had two selects asserted, which shorts two routing nets (about 120 uA per mux at typ).
     - high
     - cfglatch_1 has a CLR input that forces Q low and QN high, and CLR reaches every latch through buf_4. cfgsff_1 has no clear, because its content is shifted out before any write.
     - signoff lvs of cfglatch_1 against its CDL, which has the CLR port and names the storage node ``store``. The cfglatch_1_store_cut fault in signoff/wo.toml, which lvs catches. The latch_clear bench in signoff/wo.toml, whose rows latch_loads, latch_clears and latch_clears_qn hold a clear with WE low on the extracted netlist at typ and slow. signoff logic, liberty and arcs pass on cfglatch_1 at typ and slow, with CLR as the clear of its Liberty latch group and arcs from CLR to Q and QN. The cfgpor_powerup bench of signoff/cfgpor.toml (cfgpor_1 with CLR loaded as in wo_tile, a buf_4 into four cfglatch_1 biased towards 1 and the clear gates of twelve more, four control latches and one cfgmux4_1, all extracted) holds latches_cleared, control_latches_set and powerup_current at all nine corners of cfgpor_1 and both ramps in ``signoff run signoff/cfgpor.toml`` of 2026-12-21: no latch is set when CLR falls or 1 us later, all four control latches are, and the supply draws at most 9.32 uA 1 us later (fast_hot_low_r, 1 us ramp).
   * - 2
     - The kit's run_lvs.py exits 0 when the netlists differ, because the deck only writes "Netlists don't match" to its log. ``make substrate`` would pass a mismatch, and neither substrate fault would be caught.
     - high
     - ``make substrate`` passes only on the log line saying that the netlists match. A missing log or lvsdb and any other outcome fail, and ``--ignore_top_ports_mismatch`` is never passed.
     - ``make substrate`` runs run_lvs.py in deep mode on substrate_top (two cfgpor_1 in por_pair, an NTap and a PTap labelled ``sub``) and passes on the match line of the deck's log alone. tests/substrate.test holds the verdict to a matching log (pass), a mismatch log, a log cut before its verdict, a log with the match line twice, no log and no lvsdb (each a failure). The faults substrate_global_sub and substrate_label of signoff/cfgpor.toml both make it print that the netlists do not match, and ``signoff run signoff/cfgpor.toml`` of 2026-12-21 finds both caught.
   * - 3
     - cfgpor_1 was to be simulated only at tt 25 C and ss 125 C. A diode stack's release moves by 356 mV across ss and ff at -40 C and 125 C, so a design that passed both planned corners did not release at 1.08 V and -40 C.
     - high
     - cfgpor_1 has its own analog configuration, signoff/cfgpor.toml, which simulates it at ss and ff at -40 C and 125 C as well as at typ. Row 14 pairs each of these with both rhigh corners. Its release must lie between 0.45 and 1.0 V.
     - ``signoff run signoff/cfgpor.toml`` of 2026-12-21: release_dc and release_ramp hold at all nine corners on the extracted cfgpor_1, from 0.528 V (fast_cold_high_r, DC) to 0.930 V (slow_hot_low_r, 1 us ramp). cfgpor_1 senses the supply with a mirror of its diode against a PMOS load, because an inverter on the diode's node released above 1.08 V at ss and -40 C in a schematic sweep at the nine corners. README gives every corner.
   * - 4
     - The ``sub`` port of cfgpor_1 was a label on PWell. Magic's ``lef write`` puts no pin on a well, so the LEF lacked ``sub`` while the CDL and Liberty had it, and the block netlist could not connect it.
     - high
     - cfgpor_1 carries its own PTap, and the Metal1 over it is the ``sub`` pin. In wo_tile a global connection ties ``sub`` to VSS.
     - ``signoff run signoff/wo.toml`` of 2026-12-21: lef finds the ``sub`` pin of cfgpor_1 on the PTap's Metal1 with USE GROUND, liberty passes with ``sub`` as a pwell pg_pin, and lvs matches ``sub`` as a port. In wo_tile the platform connects ``sub`` to VSS globally and adds a Metal1 strap from the pin to the VSS rail (block/platform/wo-sg13g2/sub_tie.tcl), and signoff routed passes with cfgpor_1 in the block.
   * - 5
     - A Via1_XX pad on track 1 (y from 0.315 to 0.525 um) came 0.175 um from a rail 0.28 um wide, below M1.b (0.18 um). The kit's PDN followpins, 0.44 um wide, left 0.12 um to a wire on track 1.
     - high
     - The rails are 0.26 um wide, which leaves 0.185 um to the pad, and the project's platform draws followpins of the same width.
     - ``wo::template`` refuses a template in which a Via1 pad on track 1 comes closer than M1.b to the rail, and the tcltest case template-limit-rail-wide tries a rail one grid step wider. signoff drc and abutment on the built cells, whose rails are 0.26 um wide. The template study (``make study``, see the row template document), whose study_rows has Via1_XX pads on tracks 1 and 6 in flipped rows and was clean in the kit's DRC deck. The platform wo-sg13g2 draws Metal1 followpins of the template's rail width, read from templates/dense7.tcl, and signoff routed finds wo_tile clean in the kit's DRC deck. The wide_followpins fault draws the followpins 0.44 um wide in the platform, and routed catches it with M1.b violations.
   * - 6
     - CI was budgeted at 27 min on eight cores and about twice that on two. Steps with one worker per run folder slow fourfold on two cores, and characterisation alone (about 5,200 transients at 0.2 to 0.9 s each) would take 66 to 96 min.
     - high
     - The budget is kept in core-minutes, 86 in all or about 43 min on two cores. Each transient stops and steps by its own ramp and load, one transient gives both edges, searches use fixed step counts, and a test holds the transient count of each deck under a ceiling. ``make test`` is timed under ``taskset -c 0,1``.
     - .ci/run prints the time of each step and stops ``make test`` after 55 minutes. The time of each step of ``make test`` on eight cores and under ``taskset -c 0,1`` is in the CI time document. ``wo::char`` counts the transients of each deck before it runs and refuses a deck over 1,300, and the tcltest cases char-count-cfglatch_1, char-count-cfgmux4_1 and char-count-cfgsff_1 print each cell's count and hold it under that ceiling, with char-ceiling-over one transient past it.
   * - 7
     - ``make`` copied the built views over the committed ones before signoff's rebuilt check compared them, so a recipe changed without its views always passed.
     - medium
     - ``make`` and ``make test`` write only under build/. ``make update-views`` alone copies the built views into the committed places, and nothing calls it.
     - The Makefile, in which update-views is the only target that writes the committed views (lef/wo.lef, doc/area.md, the two Liberty files in lib/ and verilog/wo.v). The rebuilt entries of signoff/wo.toml hold each of them to the view just built under build/, and the stale_views fault (fill_4 widened in its recipe without its views) is caught by rebuilt.
   * - 8
     - With no select asserted, the keeper of cfgmux4_1 held Y at its last level while the Liberty function gave 0, and a one-hot ``legal`` statement left no transition from which to measure the select arcs.
     - medium
     - A stack of four small NMOS gated by S0N to S3N pulls the shared node low only when no select is asserted. ``legal`` allows complementary pairs with at most one asserted, and the select arcs start from the no-select state.
     - signoff lvs of cfgmux4_1 against its CDL, which holds the four-device pull-down gated by S0N to S3N. The mux_select bench in signoff/wo.toml, whose rows mux_selects, mux_follows, mux_releases and mux_idle hold on the extracted netlist at typ and slow: each input reaches Y while its select is asserted, and Y goes low when the select is released with the input high and when no select is asserted with every input high. The cfgmux4_1_no_pulldown fault, which opens the pull-down at its VSS end, is caught by mux_releases. The ``legal`` statement of cfgmux4_1 in signoff/wo.toml allows complementary pairs with at most one select asserted. signoff logic and arcs pass on cfgmux4_1 under that statement at typ and slow, with the select arcs of the Liberty measured from the no-select state.
   * - 9
     - The constraint search had no bracket check and no time limit, so it could return an end of its bracket (the kit's dlhq_1 setup spans -0.29 to 0.56 ns at slow) or settle on a metastable point.
     - medium
     - Both bracket ends are simulated first and must disagree. A point passes only when the output settles within the nominal clock-to-output delay plus 10%, and the bracket widens with the input slew.
     - ``wo::char`` simulates both bracket ends first and stops unless they disagree, and passes a point only when the output crosses 50% by 1.1 times the nominal delay. The tcltest cases char-bisect-threshold, char-bisect-always-passes and char-bisect-never-passes run the deck's own search on a stub output in ngspice: the search ends within one step of the point where the output settles at exactly 1.1 times nominal, below which the output still reaches its level but late, and a bracket whose ends agree stops the run. signoff arcs passes on the setup, hold and pulse widths of cfgsff_1 and cfglatch_1 at typ and slow.
   * - 10
     - An rhigh bar of 0.5 um with its implant and SalBlock margins did not fit between the template's pSD and a flipped neighbour, and no supply current was set that would fix the resistor's length.
     - medium
     - cfgpor_1 may leave out the template NWell and pSD over its resistor and carries its own ties. Its supply current is limited to 10 uA, which sets the resistor and the width (about 1.4 kOhm per site and bar).
     - cfgpor_1 is 82 sites wide with three bars of 0.5 by 22.0 um. The supply_current row holds at all nine corners, at most 8.93 uA (fast_hot_low_r), in ``signoff run signoff/cfgpor.toml`` of 2026-12-21. signoff abutment of that day's ``signoff run signoff/wo.toml`` places cfgpor_1 against every row cell in every flip, tap_1 and inv_1 among them, with no violation. Its first layout failed that check with NW.c, because a neighbour's PMOS needs NWell across the side, and cfgpor_1 now keeps a strip of NWell along its right side.
   * - 11
     - inv_1 was planned in two sites (0.96 um), but one contacted finger needs 0.81 um of Activ plus 0.21 um of side clearance, 1.02 um in all.
     - medium
     - inv_1 takes three sites, and every recipe is sized at 0.51(k + 1) um per diffusion chain plus side clearance.
     - signoff drc and abutment of cfglatch_1 and cfgmux4_1, which are sized by the same rule, in every flip against every other cell. The inverter pair of cfgmux4_1 is one such chain, with 0.255 um from each gate to its contacts except where a strap or a contact's Metal1 runs beside it. inv_1 is drawn in three sites, one common-gate column with its Activ from 0.52 to 1.33 um, and signoff drc and abutment pass on it, against itself and every other cell in every flip.
   * - 12
     - With the NWell edge at 1.26 um, a 0.74 um NMOS ended its poly 0.03 um inside the cell, 0.06 um from the poly of the mirrored row (Gat.b is 0.18 um).
     - low
     - Poly ends stay 0.09 um inside the edge, so Activ starts at 0.27 um.
     - ``wo::template`` refuses a template whose poly comes closer than half of Gat.b to the bottom or top edge, and the tcltest cases template-limit-poly-bottom and template-limit-poly-top try both. The template study's study_rows, with the widest devices in both flipped pairings, was clean in the kit's DRC deck. signoff abutment of cfglatch_1 in every flip.
   * - 13
     - A transmission gate needs different gate nets on its NMOS and PMOS. Two gate contacts did not stack in the 0.62 um gap between the bands, so each split-gate column took 1.16 um and the latch lost its one site of margin.
     - low
     - The gap between the NMOS and PMOS bands is 0.92 um and holds two stacked gate contacts. Split-gate columns use NMOS up to 0.60 um and PMOS up to 0.88 um, common-gate columns up to 0.68 and 1.10 um. Gate nets leave such a column through poly in the band or through Metal2, because an isolated gate-contact pad cannot reach M1.d.
     - ``wo::template`` refuses a split-gate band that cannot hold two stacked gate contacts, and the tcltest case template-limit-gate-pads tries it. The template study's study_split, one split-gate column in flipped rows, was clean in the kit's DRC deck. cfglatch_1 uses two split-gate columns and cfgmux4_1 uses four, and both pass signoff drc, lvs and abutment. In cfgmux4_1, S0N and S2N leave their columns through poly in the band and S1N and S3N through poly along the top edge, above PMOS of 0.42 um. The area report (the cell area document, written by ``make views``) gives cfglatch_1 at 59.5% of sg13g2_dlhq_1 (13 sites) and cfgmux4_1 at 66.7% of sg13g2_mux4_1 (18 sites), and the goals of signoff/wo.limits.toml pass on both.

Findings of the review of the plan's changes
--------------------------------------------

This review worked cases through cfgpor_1, the flow of wo_tile once the library has buffers, and the comparison with the kit's cells. Each row gives the run that covers it, and a row whose part is not built yet names the keys in signoff/pending that keep it open.

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run in this project
   * - 14
     - The five corners of cfgpor_1 paired cold with a high rhigh and hot with a low one. The kit's rhigh corners (1020, 1360 and 1700 ohm/sq) are independent of its MOS corners, and a low resistor raises the release. A cfgpor_1 trimmed to release at 0.98 V at ss, -40 C and res_wcs was estimated to release at 1.02 to 1.05 V on the same die with res_bcs. That is over the 1.0 V limit and close to the 1.08 V supply, at which CLR would never fall.
     - high
     - cfgpor_1 is simulated at typ and at all eight pairings of ss and ff, -40 C and 125 C, and res_wcs and res_bcs.
     - ``signoff run signoff/cfgpor.toml`` of 2026-12-21 runs the DC and ramp benches at the nine corners, and release_dc and release_ramp hold at all of them. The low resistor raises the release at every MOS corner, by up to 0.16 V (slow_hot_low_r against slow_hot_high_r). tests/cfgpor.test holds the bench's release at typ on the schematic (0.658 V) within 10% of a hand calculation from the diode's, mirror's, load's and resistor's equations (0.669 V).
   * - 15
     - With timing-driven placement turned back on, ORFS's ``remove_buffers`` deletes every buffer of the structural netlist, among them the CLR and WE buffers and the routing output buffers. Either buf_4 disappears from the block and routed fails, or clock tree synthesis places a buf_4 in the clock tree and routed passes on a changed design in which cfgpor_1 alone drives CLR.
     - high
     - The structural buffers are set dont-touch before global placement, and a check of the project's own holds the routed netlist to the structural one.
     - wo_tile has buf_4 on its gated strobe and its clear and buf_1 on its five outputs, and its flow runs clock tree synthesis, design repair, timing repair and timing-driven placement. block/wo_tile/dont_touch.tcl sets the netlist's buffers and multiplexers dont-touch before floorplan, and after the flow ``make block`` compares the routed database with block/wo_tile/wo_tile.v instance by instance and pin by pin (scripts/routed.tcl). tests/routed.test holds a routed netlist that lacks one buffer, which fails. In the routed run every structural instance was present, and the flow added only three clock buffers and a port buffer (*Test block wo_tile*, section Results).
   * - 16
     - OpenROAD's timing repair swaps input pins that the Liberty function makes equivalent. In ``Y = A0&S0 | A1&S1 | A2&S2 | A3&S3`` a data pin and its select are such a pair, so the repair of a failing IN to OUT path could put a routing input on the gate of a transmission gate. signoff routed would still pass, because its LVS reference is the routed netlist, which already holds the swap.
     - medium
     - Pin swapping is off (SKIP_PIN_SWAP), the mux instances are dont-touch, and the routed-netlist check compares every instance pin by pin.
     - The platform sets SKIP_PIN_SWAP, the multiplexers are dont-touch, and the routed-netlist check compares every pin of every structural instance with its root through the buffers that the flow added. tests/routed.test holds a routed netlist whose A0 and S0 of one cfgmux4_1 are exchanged, which fails with both pins named.
   * - 17
     - The comparison of the unit that a fabric repeats counted a chain flip-flop per latch for both libraries, so wo looked 7% smaller than the kit. A fabric writes its latches by frames and shares the chain, and in that form the one-hot unit of wo (98.78 um2) is about as large as the kit's encoded one (99.79 um2).
     - medium
     - The comparison report gives the unit in both forms, with frame-written latches and with a chain stage per latch. The tiles of the next release are frame-written, and the encoded-select mux, whose unit is 62% of the kit's, will get a design review with them.
     - Not built yet: the comparison report with the unit in both forms, its generator, and one check of its areas by hand against the LEF areas (``library:report:compare``).
   * - 18
     - The tables of sg13g2_buf_4 run to 1200 fF, while wo used the grid of 1 to 300 fF. In a median over the table, an identical buffer would have looked 1.6 times faster, with output slews 2.2 times shorter.
     - medium
     - Each wo cell is characterised on the index values of its nearest kit cell's own tables.
     - ``wo::char`` reads the delay and slew index values of each cell's nearest kit cell (cells/nearest.tcl) from that cell's own tables, so buf_4 is characterised on the loads of sg13g2_buf_4, 1 fF to 1.2 pF, and every other cell on 1 fF to 300 fF. tests/char.test holds a kit Liberty whose cell has loads of its own, one whose tables disagree (refused) and the check that buf_4 takes the kit's 1.2 pF. Not built yet: the comparison report (``library:report:compare``).

Second review
-------------

A second review of the plan, which is not part of *Design review of the wo plan*, found two more cases. Neither has a severity assigned.

.. list-table::
   :header-rows: 1
   :widths: 3 32 35 30

   * - #
     - Failing case
     - Handling
     - Test or run in this project
   * - 1
     - Nothing in the tile keeps WE low at power-up, and CLR does not clear a latch while WE is high. If the driver of the write strobe comes up high, the latches are transparent, CLR has no effect, and random bits can assert two selects of a cfgmux4_1.
     - cfglatch_1 is specified for CLR with WE low, and its ``legal`` statement excludes CLR and WE high together. The tile must hold WE low while CLR is high, for example with a cfgmux2_1 whose select is CLR and whose other input is tie_1 LO, and the driver of the strobe must be reset with the latches, because a gate on CLR alone opens again when CLR falls. The user guide states that the strobe must stay low from the falling edge of CLR until the chain is loaded.
     - The case holds for cfglatch_1: the stretch row clear_with_strobe_high of the latch_clear bench shows Q staying high through CLR while WE is high, on the extracted netlist at typ and slow. The user guide (wo cell library, section Cells) states the rule, and the ``legal`` statement of cfglatch_1 in signoff/wo.toml excludes CLR and WE together. signoff logic passes on cfglatch_1 under that statement at typ and slow. wo_tile holds the latches' WE low while CLR is high through a cfgmux2_1 whose select is CLR and whose other input is tie_1 LO. The tile test (``make tile``, *Test block wo_tile*, section "Simulation of the tile") simulates the netlist with verilog/wo.v in Icarus Verilog: with the WE port held high from time 0, a clear leaves every latch's Q low, and a write after a clear with WE low loads the chain. The wo_tile_gate_swap fault, which exchanges the gate's two inputs in a copy of the netlist, fails the clear check, and the script fails unless it does. The routed tile holds the gate (signoff routed). In the tile of 2026-12-21 the gate's select is the CLR of the tile's cfgpor_1, a buf_4 drives the gated strobe, and the tile test loads the chain while cfgpor_1's model holds CLR high and takes WE low before CLR falls.
   * - 2
     - The latches_cleared row of the power-up bench can pass with CLR not connected to the latches at all. A latch started at 1 while the supply is at 0 V cannot keep the 1, and as the supply rises it may settle at 0 through its own imbalance.
     - The bench must bias each latch towards 1 during the ramp. It must also include a control run with the CLR of the latches tied low, which must end with all four Q high.
     - The case holds for cfglatch_1. In a scratch deck run with ``signoff sim`` on the extracted netlist, four latches started at 1 with ``.ic`` on ``store``, with WE, CLR and D low and the supply ramped from 0 V over 1000 us, all ended with Q low (5.1e-8 V at typ, 5.5e-7 V at slow). The started 1 drains within the first microsecond, and the bit then follows the leakage of D through the closed gate (with D high all four ended high). The latch_ramp bench in signoff/wo.toml feeds 1 nA into every ``store`` until after the ramp, about 25 times the least current that held a control latch high at slow in a sweep of ``ibias``. Its rows ramp_control and ramp_control_d1 (CLR tied low, Q must end high) and ramp_cleared and ramp_cleared_d1 (CLR high until after the ramp, Q must end low) hold at typ and slow, and the latch_ramp_no_bias fault, which removes the current, is caught by ramp_control. The locked limits of cfgpor_1 give the power-up bench the control row control_latches_set, which needs all four Q high. The cfgpor_powerup bench of signoff/cfgpor.toml feeds 100 nA into every ``store`` below 0.35 V and while CLR is high, because the 1 nA of latch_ramp left the control latches low at ff and 125 C in a 1 us ramp. Its four control latches, with CLR tied low, end with Q high when CLR falls at all nine corners and both ramps, and its four cleared latches with Q low (``signoff run signoff/cfgpor.toml`` of 2026-12-21).

Findings in the built library
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 32 35 30

   * - #
     - Failing case
     - Handling
     - Test or run in this project
   * - 1
     - With CLR loaded as in wo_tile, 4 of 30 mismatch samples at ss, -40 C and res_wcs left latches set on the 1 us ramp.
     - A hold stage and a larger comparator.
     - latches_cleared_mismatch in signoff/cfgpor.toml.

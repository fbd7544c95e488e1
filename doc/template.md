# Row template dense7

The dense7 row is 2.94 um high and built from 0.48 um sites. VSS runs along the bottom edge and VDD along the top edge, so every second row is flipped and two rows share a rail. NMOS devices sit in the lower band, PMOS devices in the upper band, and the 0.6 to 1.5 um between them holds gate contacts and the wiring of the cell. The values are in templates/dense7.tcl, and `wo::template` refuses a file that breaks any of the kit rules named below.

## Values

Every value is in um unless a unit is given. The rule names are those of the kit's DRC deck.

| Value | Setting | Reason |
|---|---|---|
| site_width | 0.48 | The kit's Metal2 pitch, so one Metal2 track (offset m2_offset = 0.24) runs over the centre of every site. |
| row_height | 2.94 | Seven Metal1 pitches of 0.42. The rails lie on tracks 0 and 7, and tracks 1 to 6 are inside the cell. |
| rail_width | 0.26 | A Via1_XX pad on track 1 spans 0.315 to 0.525 and keeps 0.185 from the rail (M1.b is 0.18). 0.27 is the widest rail that keeps M1.b, and M1.e (lines over 0.3) never applies. |
| nmos_bottom | 0.27 | Poly ends Gat.c (0.18) below the Activ, 0.09 inside the edge, so the poly of a mirrored row keeps Gat.b (0.18). |
| pmos_top | 2.67 | The same at the top edge. |
| nmos_top_common | 0.95 | NW.d (0.31) from the NWell edge. NMOS of a common-gate column is up to 0.68 wide. |
| pmos_bottom_common | 1.57 | NW.c (0.31) inside the NWell. PMOS of a common-gate column is up to 1.10 wide. |
| nmos_top_split, pmos_bottom_split | 0.87, 1.79 | The 0.92 gap holds two gate contacts stacked in one column: Cnt.e (0.14) to each Activ, two contacts of Cnt.a (0.16), and Gat.b (0.18) between the two poly pads, each of which encloses its contact by Cnt.d (0.07). Split-gate NMOS is up to 0.60 wide and PMOS up to 0.88. |
| well_edge | 1.26 | NWell and the template's pSD start here, over the full cell width. |
| nwell_over | 0.31 | The NWell reaches NW.c past the top edge, so a row with no flipped row above still encloses its PMOS (NW.c) and the NWell tie of tap_1 (NW.e, 0.24). |
| psd_over | 0.03 | pSD.i (0.30) around a PFET gate that ends at 2.67. |
| psd_side | 0.075 | The template's pSD reaches this far past each side. Magic grows pSD by pSD.c (0.18) around P+ Activ that sits side_clearance from the side, and without this margin the grown pSD left a 0.06 step beside a cell without pSD (pSD.b in the first abutment run). |
| side_clearance | 0.105 | Half of Act.b (0.21), so Activ keeps Act.b across any abutment and flip. |
| tap_sites | 84 | The largest tap pitch at which LU.a and LU.b pass on a full row, found by the study below. The loader holds it to twice the latch-up distance plus one site, the width of tap_1's NWell tie. |

Pins are on Metal1. Each pin covers at least two crossings of a Metal2 track (x = 0.24 + 0.48 k) with a Metal1 track (y = 0.42 k, k from 1 to 6) at which a Via1_XX pad keeps M1.b from every other net of the cell, so that the router can land a Via1 on it. Covering a crossing is not enough, because the pad is 0.29 by 0.21 um and can reach a neighbouring wire. Nothing in `make test` checks the pads. A one-off script run on 2026-12-19 placed a pad on every crossing of every signal pin of cfglatch_1, cfgmux4_1 and cfgsff_1 and found at least two clean crossings on each, after the Metal1 line of cfgmux4_1 under its VDD rail was raised by 0.015 um. The routed test block is the check that counts.

## Columns

A diffusion chain with k contacted gates takes 0.51 (k + 1) um including the side clearance, because the contacted poly pitch of 0.51 is wider than a site. A split-gate column (a transmission gate, with different gate nets on its NMOS and PMOS) carries its gate contacts in the column itself, with Metal1 0.16 wide. A strap that runs beside that Metal1 must then sit 0.34 from the gate instead of the kit generator's 0.255, and a contact with no Metal1 in the band stays at 0.255. The gate contact's Metal1 may run over the channel to reach M1.d (0.09 um2). A Via1 pad on a strap beside such a column comes within 0.12 of that Metal1, so those straps carry no Via1.

A column whose PMOS is at most 0.42 wide (Activ from 1.79 up to 2.21) leaves room above it, under the VDD rail, for one Metal1 line from y = 2.37 to 2.53 and one poly line from y = 2.62 to 2.75. Contacts on such PMOS keep their Metal1 below 2.19, and a poly line there keeps Gat.b from every gate that ends at 2.39. Both lines can run over any number of such columns, because poly crosses under Metal1 straps and Metal1 crosses over gates.

cfgmux4_1 uses this for the nets that must pass its transmission gates. Its four split-gate columns are placed with every gate and every input strap within 0.08 of a Metal2 track, so that each pin covers two crossings, which sets 0.465 from each gate to its contacts. The shared node m runs in the Metal1 line from both chains and the pull-down stack to the gate of the first inverter. S1N and S3N run in the poly line from their columns to their stack gates, and S0N and S2N, whose stack gates are next to their columns, run in poly through the band.

cfglatch_1 uses two split-gate columns. Its transmission gate has the D strap 0.34 from the gate and the store contact 0.255 from it. The store Metal1 steps 0.085 away from the gate as it leaves the contact, so it keeps M1.b from the gate contact's Metal1. The enable column of its clocked NOR keeps 0.255 on both sides, because its only gate contact sits at the top of the band, where neither neighbour has Metal1. Its two gate nets cross between the columns: WEN runs in poly under the D strap and the store contact, and WE runs in Metal1 over that poly.

## Study

`make study` draws the study layouts with the package in Magic and runs the kit's DRC deck (run_drc.py with its extra rules, density excluded) on each. The study cells are drawn at the template's limits:

- study_common is a common-gate column with the widest devices (NMOS 0.68, PMOS 1.10) and Via1_XX pads on tracks 1 and 6 over its straps.
- study_split is one split-gate column (NMOS 0.60, PMOS 0.88) with two stacked gate contacts and straps 0.34 from the gate.
- study_rows holds three rows of tap_1, both study cells, fill_1 and fill_2. The middle row shares VSS with a flipped row below and VDD with a flipped row above, so the widest devices face each other in both flipped pairings, and tap_1 sits above tap_1 at both rails.
- study_taps_N is one row with tap_1 at each end, N sites apart, filled with study_common and fill_1.

tap_1 carries the template's pSD over its upper half with a hole around its NWell tie, which keeps pSD.d1 (0.03) from the tie. The tie is 0.43 wide and ends 0.31 below the top edge, so every pSD strip around the hole is at least pSD.a (0.31) wide on its own, and the tap's pSD meets a neighbour or a flipped row exactly as any other cell's does. An earlier tap_1 had no pSD in its upper half. Two such taps placed one site apart in rows that share a VDD rail left a pSD neck 0.16 wide between them (pSD.a), and signoff's abutment check found it once its sample of cell pairs included that placement.

The run of `make study` on 2026-12-19 with the present tap_1 gave:

| Layout | Kit DRC result |
|---|---|
| study_rows | clean |
| study_taps_84 | clean |
| study_taps_85 | LU.a, one P+ Activ in the middle of the row |

The cells of the library are held to the same rules by `signoff run`, whose drc and abutment checks place every cell between taps and every pair of cells side by side in flipped rows.

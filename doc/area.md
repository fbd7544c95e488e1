<!-- Written by tclsh scripts/area.tcl build/lef/wo.lef build/doc/area.md from build/lef/wo.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef; do not edit. -->

# Cell area against sg13g2_stdcell

The table compares every drawn wo cell with its nearest cell of the kit's sg13g2_stdcell library, with both areas taken from the SIZE of the cell's MACRO in its LEF. A cell meets its target when its area is at most that share of the kit area.

| Cell | Sites | Width x height (um) | Area (um2) | Kit cell | Kit width x height (um) | Kit area (um2) | Ratio | Target | Met |
|---|---|---|---|---|---|---|---|---|---|
| buf_1 | 4 | 1.92 x 2.94 | 5.6448 | sg13g2_buf_1 | 1.92 x 3.78 | 7.2576 | 77.8% | none |  |
| buf_4 | 8 | 3.84 x 2.94 | 11.2896 | sg13g2_buf_4 | 3.84 x 3.78 | 14.5152 | 77.8% | none |  |
| cfglatch_1 | 13 | 6.24 x 2.94 | 18.3456 | sg13g2_dlhq_1 | 8.16 x 3.78 | 30.8448 | 59.5% | at most 75% (23.1336 um2) | yes |
| cfgmux2_1 | 9 | 4.32 x 2.94 | 12.7008 | sg13g2_mux2_1 | 4.80 x 3.78 | 18.1440 | 70.0% | at most 85% (15.4224 um2) | yes |
| cfgmux4_1 | 18 | 8.64 x 2.94 | 25.4016 | sg13g2_mux4_1 | 10.08 x 3.78 | 38.1024 | 66.7% | at most 85% (32.38704 um2) | yes |
| cfgpor_1 | 82 | 39.36 x 2.94 | 115.7184 | none |  |  |  | none |  |
| cfgsff_1 | 15 | 7.20 x 2.94 | 21.1680 | sg13g2_dfrbpq_1 | 12.96 x 3.78 | 48.9888 | 43.2% | none |  |
| fill_1 | 1 | 0.48 x 2.94 | 1.4112 | sg13g2_fill_1 | 0.48 x 3.78 | 1.8144 | 77.8% | none |  |
| fill_2 | 2 | 0.96 x 2.94 | 2.8224 | sg13g2_fill_2 | 0.96 x 3.78 | 3.6288 | 77.8% | none |  |
| fill_4 | 4 | 1.92 x 2.94 | 5.6448 | sg13g2_fill_4 | 1.92 x 3.78 | 7.2576 | 77.8% | none |  |
| inv_1 | 3 | 1.44 x 2.94 | 4.2336 | sg13g2_inv_1 | 1.44 x 3.78 | 5.4432 | 77.8% | none |  |
| tap_1 | 2 | 0.96 x 2.94 | 2.8224 | none |  |  |  | none |  |
| tie_1 | 4 | 1.92 x 2.94 | 5.6448 | sg13g2_tiehi + sg13g2_tielo | 1.92 x 3.78 + 1.92 x 3.78 | 14.5152 | 38.9% | none |  |

## Cells that miss their target

No cell misses its target.

## Updating the report

Run `make views` to write the report into build/doc/area.md and `make update-views` to copy it here. A cell that is not drawn yet has no row. When you add a cell, you must give its kit cells and its target in cells/nearest.tcl, because the report refuses a LEF cell that the table does not list.

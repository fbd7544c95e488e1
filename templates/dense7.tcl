# dense7 row template

set site_width          0.48
set row_height          2.94
set m1_pitch            0.42
set m2_offset           0.24
set rail_width          0.26
set nmos_bottom         0.27
set nmos_top_split      0.87
set nmos_top_common     0.95
set pmos_bottom_split   1.79
set pmos_bottom_common  1.57
set pmos_top            2.67
set well_edge           1.26
set nwell_over          0.31
set psd_over            0.03
set psd_side            0.075
set side_clearance      0.105
set tap_sites           84

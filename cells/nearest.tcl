# Nearest kit cells and area targets

# Each cell names its nearest cells of sg13g2_stdcell, whose areas add up, and
# may give a target as the largest share of that area in whole percent. A cell
# without a kit cell has an empty kit list.

cfglatch_1 {kit sg13g2_dlhq_1 target 75}
cfgmux4_1  {kit sg13g2_mux4_1 target 85}
cfgsff_1   {kit sg13g2_dfrbpq_1}
cfgmux2_1  {kit sg13g2_mux2_1 target 85}
buf_1      {kit sg13g2_buf_1}
buf_4      {kit sg13g2_buf_4}
inv_1      {kit sg13g2_inv_1}
tie_1      {kit {sg13g2_tiehi sg13g2_tielo}}
fill_1     {kit sg13g2_fill_1}
fill_2     {kit sg13g2_fill_2}
fill_4     {kit sg13g2_fill_4}
tap_1      {kit {}}
cfgpor_1   {kit {}}

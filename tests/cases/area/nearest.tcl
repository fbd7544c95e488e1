# Nearest kit cells of the area report tests

# sg13g2_mux4_1 is 10.08 x 3.78 um here, so 75% of its area is exactly the
# 9.72 x 2.94 um of edge_at_1. cfgmux4_1 is not in cells.lef.
cfglatch_1   {kit sg13g2_dlhq_1 target 75}
cfgmux4_1    {kit sg13g2_mux4_1 target 85}
edge_at_1    {kit sg13g2_mux4_1 target 75}
edge_past_1  {kit sg13g2_mux4_1 target 75}
edge_under_1 {kit sg13g2_mux4_1 target 75}
tie_1        {kit {sg13g2_tiehi sg13g2_tielo}}
tap_1        {kit {}}

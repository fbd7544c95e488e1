# Nearest kit cells of the area report tests in reverse order

tap_1        {kit {}}
tie_1        {kit {sg13g2_tiehi sg13g2_tielo}}
edge_under_1 {kit sg13g2_mux4_1 target 75}
edge_past_1  {kit sg13g2_mux4_1 target 75}
edge_at_1    {kit sg13g2_mux4_1 target 75}
cfgmux4_1    {kit sg13g2_mux4_1 target 85}
cfglatch_1   {kit sg13g2_dlhq_1 target 75}

# An entry with an unbalanced brace

cfglatch_1 {kit sg13g2_dlhq_1 target 75
tap_1      {kit {}}

# A target that is not a whole percent

cfglatch_1 {kit sg13g2_dlhq_1 target 74.5}
tap_1      {kit {}}

# no_direction

wo::template dense7 -sites 1

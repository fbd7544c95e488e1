# good_1

wo::template dense7 -sites 1

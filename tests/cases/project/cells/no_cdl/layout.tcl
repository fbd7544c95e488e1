# no_cdl

wo::template dense7 -sites 1

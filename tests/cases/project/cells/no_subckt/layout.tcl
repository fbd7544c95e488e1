# no_subckt

wo::template dense7 -sites 1

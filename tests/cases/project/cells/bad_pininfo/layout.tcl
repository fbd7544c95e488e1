# bad_pininfo

wo::template dense7 -sites 1

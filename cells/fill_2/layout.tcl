# fill_2

wo::template dense7 -sites 2
wo::class {CORE SPACER}

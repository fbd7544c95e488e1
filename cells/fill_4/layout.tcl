# fill_4

wo::template dense7 -sites 4
wo::class {CORE SPACER}

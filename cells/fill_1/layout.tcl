# fill_1

wo::template dense7 -sites 1
wo::class {CORE SPACER}

package ifneeded wo 0.1 [list source [file join $dir wo.tcl]]

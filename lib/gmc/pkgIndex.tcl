package ifneeded gmc 0.1 [list source [file join $dir gmc.tcl]]

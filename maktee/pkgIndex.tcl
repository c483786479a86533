package ifneeded maktee 0.1 [list source [file join $dir maktee.tcl]]

package ifneeded framematch 0.1 [list source [file join $dir framematch.tcl]]

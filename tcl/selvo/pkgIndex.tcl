package ifneeded selvo 0.1 [list source [file join $dir selvo.tcl]]

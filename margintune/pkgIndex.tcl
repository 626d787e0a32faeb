package ifneeded margintune 0.1 [list source [file join $dir margintune.tcl]]

package ifneeded sg13rf 0.1 [list source [file join $dir sg13rf.tcl]]

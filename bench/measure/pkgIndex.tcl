package ifneeded mixmeas 0.1 [list source [file join $dir mixmeas.tcl]]

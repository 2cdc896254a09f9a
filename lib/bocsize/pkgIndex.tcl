package ifneeded bocsize 0.1 [list source [file join $dir bocsize.tcl]]

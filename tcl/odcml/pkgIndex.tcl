package ifneeded odcml 0.1 [list source [file join $dir odcml.tcl]]

package ifneeded charz 0.1 [list source [file join $dir charz.tcl]]

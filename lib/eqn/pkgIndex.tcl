package ifneeded eqn 0.1 [list source [file join $dir eqn.tcl]]

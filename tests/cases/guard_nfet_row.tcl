# Nfet row in an n-tap ring

source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
lay::start guard_nfet_row

set row [lay::mos_row in sky130_fd_pr__nfet_01v8 10 10 2 0.5 {a a}]
lay::ring guard_in n vdd [dict get $row bbox]

lay::write
quit -noprompt

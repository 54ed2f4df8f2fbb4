# Lvt row in an n-tap ring

source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
lay::start guard_ring

set row [guard_case::row in 10 10]
lay::ring guard_in n vdd [dict get $row bbox]

lay::write
quit -noprompt

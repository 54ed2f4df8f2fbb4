# Lvt row without a ring

source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
lay::start guard_no_ring

guard_case::row in 10 10

lay::write
quit -noprompt

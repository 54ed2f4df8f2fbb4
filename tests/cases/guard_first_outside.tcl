# First of two lvt rows outside the ring

source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
lay::start guard_first_outside

guard_case::row in1 10 10
set row2 [guard_case::row in2 10 16]
lay::ring guard_in n vdd [dict get $row2 bbox]

lay::write
quit -noprompt

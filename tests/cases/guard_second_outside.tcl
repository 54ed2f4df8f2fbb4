# Second of two lvt rows outside the ring

source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
lay::start guard_second_outside

set row1 [guard_case::row in1 10 10]
guard_case::row in2 10 16
lay::ring guard_in n vdd [dict get $row1 bbox]

lay::write
quit -noprompt

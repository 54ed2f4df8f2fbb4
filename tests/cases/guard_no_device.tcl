# Ring around a row that is not named as an input

source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
lay::start guard_no_device

set row [guard_case::row load 10 10]
lay::ring guard_load n vdd [dict get $row bbox]

lay::write
quit -noprompt

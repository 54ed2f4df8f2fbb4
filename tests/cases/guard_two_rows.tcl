# Two lvt rows in one n-tap ring

source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
lay::start guard_two_rows

set row1 [guard_case::row in1 10 10]
set row2 [guard_case::row in2 10 16]
lassign [dict get $row1 bbox] x1 y1 - -
lassign [dict get $row2 bbox] - - x2 y2
lay::ring guard_in n vdd [list $x1 $y1 $x2 $y2]

lay::write
quit -noprompt

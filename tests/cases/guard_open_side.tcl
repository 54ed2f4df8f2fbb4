# Lvt row in a ring without its right side

source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
lay::start guard_open_side

set row [guard_case::row in 10 10]
set ring [lay::ring guard_in n vdd [dict get $row bbox]]

# remove the right side, corners included
lassign [dict get $ring right] x1 y1 x2 y2
guard_case::cut $ring [list [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]]

lay::write
quit -noprompt

# Lvt row in a ring with a narrow gap

source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
lay::start guard_gap

set row [guard_case::row in 10 10]
set ring [lay::ring guard_in n vdd [dict get $row bbox]]

# cut the right side with a gap two grid steps high
lassign [dict get $ring right] x1 y1 x2 y2
set cy [lay::round [expr {($y1 + $y2) / 2.0}]]
guard_case::cut $ring [list [expr {$x1 - 0.2}] $cy [expr {$x2 + 0.2}] [expr {$cy + 0.01}]]

lay::write
quit -noprompt

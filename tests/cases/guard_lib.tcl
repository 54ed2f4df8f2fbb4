# Guard ring test layouts

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout lib.tcl]
set lay::gds_dir [pwd]

namespace eval guard_case {}

# Draw a row of six lvt fingers
proc guard_case::row {name x y} {
    return [lay::mos_row $name sky130_fd_pr__pfet_01v8_lvt $x $y 2 0.5 {a a}]
}

# Erase the taps, contacts and metal of a ring inside a rectangle
# The rectangle is in top-cell microns. The ring's own cell is edited, and
# its nwell is left in place.
proc guard_case::cut {ring rect} {
    lassign [dict get $ring bbox] bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    lassign $rect x1 y1 x2 y2
    load [dict get $ring cell]
    units microns
    lay::set_box [list [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]]
    erase nsd,nsc,li,mcon,m1
    load $lay::top
    units microns
    puts "guard_case: cut [dict get $ring cell] over $rect"
}

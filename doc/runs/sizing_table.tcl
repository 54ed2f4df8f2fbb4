#!/usr/bin/env tclsh
# Predictions as a reStructuredText table
# usage: tclsh doc/runs/sizing_table.tcl sizing/channel.tcl [-cell csa|chain] FIGURE...

set cell csa
if {[lindex $argv 1] eq "-cell"} {
    set cell [lindex $argv 2]
    set argv [lreplace $argv 1 2]
}
if {[llength $argv] < 2} {
    puts stderr "usage: sizing_table.tcl SIZING \[-cell csa|chain\] FIGURE..."
    exit 1
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} {
    puts stderr "sizing_table: $channel"
    exit 1
}
set text [read $channel]
close $channel
regsub -all -line {^\s*#.*$} $text {} text
if {[catch {dict get $text $cell predictions} predictions]} {
    puts stderr "sizing_table: $path: no $cell predictions"
    exit 1
}

# one row a figure, one column a corner
set corners [dict keys $predictions]
puts ".. list-table::\n   :header-rows: 1\n"
puts "   * - figure"
foreach corner $corners {
    puts "     - $corner"
}
foreach figure [lrange $argv 1 end] {
    puts "   * - ``$figure``"
    foreach corner $corners {
        if {![dict exists $predictions $corner $figure]} {
            puts stderr "sizing_table: $path: no $figure at $corner"
            exit 1
        }
        puts "     - [format %.4g [dict get $predictions $corner $figure]]"
    }
}

#!/usr/bin/env tclsh
# csa predictions as a reStructuredText table
# usage: tclsh doc/runs/sizing_table.tcl sizing/channel.tcl FIGURE...

if {[llength $argv] < 2} {
    puts stderr "usage: sizing_table.tcl SIZING FIGURE..."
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
if {[catch {dict get $text csa predictions} predictions]} {
    puts stderr "sizing_table: $path: no csa predictions"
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

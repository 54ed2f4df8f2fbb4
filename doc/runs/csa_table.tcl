#!/usr/bin/env tclsh
# csa figures as a reStructuredText table
# usage: tclsh doc/runs/csa_table.tcl build/signoff/channel/spec/values.csv
package require csv

if {[llength $argv] != 1} {
    puts stderr "usage: csa_table.tcl VALUES_CSV"
    exit 1
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} {
    puts stderr "csa_table: $channel"
    exit 1
}
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "csa_table: $path: not a signoff values.csv"
    exit 1
}

# collect the csa rows by corner
set corners {}
set rows {}
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value unit netlist
    if {![string match csa_* $row]} continue
    if {![string is double -strict $value]} {
        puts stderr "csa_table: $path: '$line' has no number"
        exit 1
    }
    if {$where ni $corners} {lappend corners $where}
    if {![dict exists $rows $row]} {dict set rows $row unit $unit}
    dict set rows $row $where $value
    dict set rows $row netlist $netlist
}
if {[dict size $rows] == 0} {
    puts stderr "csa_table: $path: no csa row"
    exit 1
}

# print the table
puts ".. list-table::\n   :header-rows: 1\n"
puts "   * - row\n     - unit"
foreach corner $corners {puts "     - $corner"}
dict for {row values} $rows {
    puts "   * - ``$row``\n     - [dict get $values unit]"
    foreach corner $corners {
        if {[dict exists $values $corner]} {
            puts "     - [format %.4g [dict get $values $corner]]"
        } else {
            puts "     -"
        }
    }
}

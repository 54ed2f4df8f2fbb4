#!/usr/bin/env tclsh
# Lever study as a reStructuredText table
# Prints the sizer's lever study (chain levers in a sizing file): each lever
# beside the point as sized, with its predicted x8 ENC at every corner and
# crossing, the csa's Cf and deficit, the current and the failures.
# usage: tclsh doc/runs/levers_table.tcl sizing/channel.tcl

if {[llength $argv] != 1} {
    puts stderr "usage: levers_table.tcl SIZING"
    exit 1
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} {
    puts stderr "levers_table: $channel"
    exit 1
}
set text [read $channel]
close $channel
regsub -all -line {^\s*#.*$} $text {} text
if {[catch {dict get $text chain levers} study] || ![dict exists $study sized]} {
    puts stderr "levers_table: $path: no lever study"
    exit 1
}

set corners [dict keys [dict get $study sized enc_x8_e]]
puts ".. list-table::\n   :header-rows: 1\n"
puts "   * - predicted"
foreach name [dict keys $study] {
    puts "     - ``$name``"
}
# one row a figure
set rows [list {Cf units} {dict get $lever cf_units} candidate {dict get $lever candidate} \
    {gain8 input, Cin} {format "%g/%g um, %g pF" [dict get $lever gain8 w_um] [dict get $lever gain8 l_um] \
        [dict get $lever gain8 cin_pf]}]
foreach corner $corners {
    lappend rows "ENC x8 $corner (e-)" "format %.0f \[dict get \$lever enc_x8_e $corner\]"
}
lappend rows {csa deficit, worst (%)} {format %.2f [dict get $lever csa_deficit_pct]} \
    {channel current (mA)} {format %.3f [dict get $lever channel_current_ma]} \
    failures {llength [concat [expr {[dict exists $lever csa_fails] ? [dict get $lever csa_fails] : {}}] \
        [dict get $lever fails]]}
foreach {label script} $rows {
    puts "   * - $label"
    dict for {name lever} $study {
        if {[catch $script value]} {
            puts stderr "levers_table: $path: lever $name: $value"
            exit 1
        }
        puts "     - $value"
    }
}

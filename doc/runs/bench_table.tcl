#!/usr/bin/env tclsh
# Channel benches beside the sizer's predictions
# Reads the figures that doc/runs/channel_benches.tcl wrote and the sizing
# file, and prints a reStructuredText table of the channel's current, the
# deficit, both gains and both peak currents at each corner, each with the
# sizer's prediction and how far it is off. The benches run the common gain trim at
# code 6 and the x8 trim at code 8, so the sizer's gains, taken with Cf
# alone, are scaled to those codes. A prediction more than 20 % off is
# marked, and must be listed in signoff/pending. A corner that the sizer does
# not predict (one given whole to the bench script) shows the bench alone.
# usage: tclsh doc/runs/bench_table.tcl CSV [SIZING]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require netlist

proc fail {message} {
    puts stderr "bench_table: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: bench_table.tcl CSV \[SIZING\]"
}
set csv [lindex $argv 0]
set sizing_path [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root sizing channel.tcl]}]
if {[catch {
    package require sizer
    set rows {}
    foreach row [sizer::read_csv $csv "channel bench table" {corner process res cap} \
            {corner op_idd_ma pulse_deficit_pct linearity_gain_x1_v_pc}] {
        dict set rows [dict get $row corner] $row
    }
    set sizing [netlist::read_sizing $sizing_path]
} message]} {
    fail $message
}

# the codes' factors on the sizer's gains, from the sizing's trims
set cf_tt [dict get $sizing csa predictions tt cf_pf]
set cu_tt [dict get $sizing trims bank cu_pf]
set x1_factor [expr {1.0/(1.0 + 6*$cu_tt/$cf_tt)}]
set code_0 [dict get $sizing trims x8_trim gain_code_0]
set code_15 [dict get $sizing trims x8_trim gain_code_15]
set x8_factor [expr {$x1_factor*($code_0 + 8*($code_15 - $code_0)/15.0)}]

set figures {
    {channel current, iref 3 % high (mA)} op_idd_ma {expr {[dict get $csa idd_iref_high_ma] + [dict get $chain chain_current_ma]}}
    {deficit at 10 pC (%)} pulse_deficit_pct {dict get $chain deficit_pct}
    {gain x1 (V/pC)} linearity_gain_x1_v_pc {expr {[dict get $chain gain_x1_v_pc]*$x1_factor}}
    {gain x8 (V/pC)} linearity_gain_x8_v_pc {expr {[dict get $chain gain_x8_v_pc]*$x8_factor}}
    {peak current x1 (uA)} pulse_peak_x1_ua {dict get $chain peak_x1_ua}
    {peak current x8 (uA)} pulse_peak_x8_ua {dict get $chain peak_x8_ua}
}
# one row a figure, one column a corner: bench, sizer and how far off
set corners [dict keys $rows]
puts ".. list-table::\n   :header-rows: 1\n"
puts "   * - bench; sizer (sizer over bench)"
foreach corner $corners {
    puts "     - $corner"
}
foreach {label column script} $figures {
    puts "   * - $label"
    foreach corner $corners {
        set values [dict get $rows $corner]
        if {![dict exists $values $column]} {
            fail "$csv: no $column at $corner"
        }
        set bench [dict get $values $column]
        # a corner given whole to the bench script has no prediction
        if {![dict exists $sizing chain predictions $corner]} {
            puts [format "     - %.4g; no prediction" $bench]
            continue
        }
        set chain [dict get $sizing chain predictions $corner]
        set csa [dict get $sizing csa predictions $corner]
        set predicted [eval $script]
        # the x8 output falls, so its gain is negative on the bench
        set off [expr {100.0*($predicted/abs($bench) - 1.0)}]
        set mark [expr {abs($off) > 20.0 ? ", over 20 %" : ""}]
        puts [format "     - %.4g; %.4g (%+.0f %%%s)" $bench $predicted $off $mark]
    }
}

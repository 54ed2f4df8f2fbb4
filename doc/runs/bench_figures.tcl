#!/usr/bin/env tclsh
# Channel bench figures as a reStructuredText table
# Prints the figures that doc/runs/channel_benches.tcl wrote, one column a
# corner, from one or more of its tables in turn.
# usage: tclsh doc/runs/bench_figures.tcl CSV...
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require sizer

if {[llength $argv] < 1} {
    puts stderr "usage: bench_figures.tcl CSV..."
    exit 1
}
set rows {}
foreach path $argv {
    if {[catch {sizer::read_csv $path "channel bench table" {corner process res cap} {corner op_idd_ma}} read]} {
        puts stderr "bench_figures: $read"
        exit 1
    }
    lappend rows {*}$read
}

# label, format and the columns it shows; two or more columns are joined, and
# the bias lines show their least and greatest
set figures {
    {``op.idd_ma``, iref 3 % high (mA)} %.4f op_idd_ma
    {``pulse.deficit_pct`` at 10 pC (%)} %.3f pulse_deficit_pct
    {``linearity.inl_x1_pct`` (%FS)} %.3f linearity_inl_x1_pct
    {``linearity.inl_x8_pct`` (%FS)} %.3f linearity_inl_x8_pct
    {x8 after 10 pC, next cycle (%FS)} %+.3f linearity_recovery_x8_pct
    {``psrr.psrr_x8_db`` at 1 MHz (dB)} %.1f psrr_psrr_x8_db
    {``psrr.psrr_x1_db`` at 1 MHz (dB)} %.1f psrr_psrr_x1_db
    {gain x1 (V/pC)} %.4f linearity_gain_x1_v_pc
    {gain x8 (V/pC)} %.4f linearity_gain_x8_v_pc
    {peak OTA current x1 at 10 pC (µA)} %.1f pulse_peak_x1_ua
    {peak OTA current x8 at 1.25 pC (µA)} %.1f pulse_peak_x8_ua
    {csa reset level (V)} %.3f op_reset_csa_v
    {gain8 reset level (V)} %.3f op_reset_gain8_v
    {x1 and x8 reset levels (V)} %.3f {op_reset_x1_v op_reset_x8_v}
    {bias lines, least to greatest (µA)} %.2f {op_line_csa_ua op_line_gain8_ua op_line_x1_ua op_line_x8_ua}
}
puts ".. list-table::\n   :header-rows: 1\n"
puts "   * - figure"
foreach row $rows {
    puts "     - [dict get $row corner]"
}
foreach {label format columns} $figures {
    puts "   * - $label"
    foreach row $rows {
        set values {}
        foreach column $columns {
            if {![dict exists $row $column] || ![string is double -strict [dict get $row $column]]} {
                puts stderr "bench_figures: no $column at [dict get $row corner]"
                exit 1
            }
            lappend values [dict get $row $column]
        }
        if {[llength $columns] > 2} {
            set values [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
            set cell [join [lmap value $values {format $format $value}] " to "]
        } else {
            set cell [join [lmap value $values {format $format $value}] ", "]
        }
        puts "     - $cell"
    }
}

#!/usr/bin/env tclsh
# Noise bench against the sizer, cell by cell
# Reads the figures that doc/runs/noise_corners.tcl wrote and the sizer's
# predictions, and prints an reStructuredText table of one output for
# doc/sizing.rst: each cell's ENC on the bench beside the sizer's terms of it.
# usage: tclsh doc/runs/noise_table.tcl x8|x1 [-figures FILE] [-sizing FILE]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require measure
package require netlist

proc fail {message} {
    puts stderr "noise_table: $message"
    exit 1
}

set output [lindex $argv 0]
if {$output ni {x8 x1} || [llength $argv] % 2 == 0} {
    fail "usage: noise_table.tcl x8|x1 \[-figures FILE\] \[-sizing FILE\]"
}
set options [dict create -figures [file join $root doc runs noise_corners.csv] \
    -sizing [file join $root sizing channel.tcl]]
foreach {key value} [lrange $argv 1 end] {
    if {![dict exists $options $key]} {
        fail "unknown option $key"
    }
    dict set options $key $value
}

# the bench's figures, a row a corner, and the sizer's predictions
if {[catch {
    set corners [measure::read_corner_figures [dict get $options -figures]]
    set sizing [netlist::read_sizing [dict get $options -sizing]]
} message]} {
    fail $message
}

# the sizer's terms that stand for each cell of the bench
set cells {
    csa      {input sink load leakage input_flicker sink_flicker load_flicker}
    gain8    {gain8 gain8_flicker gain8_load_flicker gain8_cascode gain8_cascode_flicker gain8_bias gain8_bias_flicker}
    int      {r1 ota ota_flicker}
    ped      {dac}
    bias     {}
    gain_trim {}
    cal_inj  {}
}
set shown [dict create x8 {csa gain8 int_x8 ped_x8 int_x1 bias gain_trim cal_inj} \
    x1 {csa int_x1 ped_x1 gain8 bias gain_trim cal_inj}]

proc cell {text} {
    if {$text eq ""} {
        return "     - "
    }
    return "     - $text"
}

puts ".. list-table::\n   :header-rows: 1\n"
puts "   * - e- at $output"
dict for {name row} $corners {
    puts "     - $name"
}
proc number {value} {
    if {$value eq ""} {
        return ""
    }
    format %.0f $value
}
proc line {label values} {
    puts "   * - $label"
    foreach value $values {
        puts [cell $value]
    }
}
set names [dict keys $corners]
foreach key [dict get $shown $output] {
    set measured {}
    set predicted {}
    foreach name $names {
        lappend measured [number [dict get $corners $name enc_${output}_${key}_e]]
        if {![catch {dict get $sizing chain predictions $name terms_$output} terms]} {
            set sum 0.0
            set any 0
            set own [string map [list _$output ""] $key]
            set terms_of [expr {[dict exists $cells $own] ? [dict get $cells $own] : {}}]
            foreach term $terms_of {
                if {[dict exists $terms $term]} {
                    set sum [expr {$sum + [dict get $terms $term]**2}]
                    set any 1
                }
            }
            lappend predicted [expr {$any ? [number [expr {sqrt($sum)}]] : ""}]
        } else {
            fail "[dict get $options -sizing]: no prediction at $name"
        }
    }
    line "$key, bench" $measured
    line "$key, sizer" $predicted
}
foreach {label key} [list ".noise, bench" enc_${output}_noise_e "reset and hold (sizer)" ""] {
    if {$key eq ""} {
        set values {}
        foreach name $names {
            set sum 0.0
            foreach term {kt_c2 gain8_reset csa_reset hold} {
                set column enc_${output}_${term}_e
                if {[dict exists $corners $name $column] && [dict get $corners $name $column] ne ""} {
                    set sum [expr {$sum + [dict get $corners $name $column]**2}]
                }
            }
            lappend values [number [expr {sqrt($sum)}]]
        }
        line $label $values
        continue
    }
    line $label [lmap name $names {number [dict get $corners $name $key]}]
}
line "total, bench" [lmap name $names {number [dict get $corners $name enc_${output}_e]}]
line "total, sizer" [lmap name $names {number [dict get $sizing chain predictions $name enc_${output}_e]}]
line "sizer over bench" [lmap name $names {
    format %+.0f%% [expr {100.0*(double([dict get $sizing chain predictions $name enc_${output}_e])/[dict get $corners $name enc_${output}_e] - 1.0)}]
}]

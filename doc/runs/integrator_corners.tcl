#!/usr/bin/env tclsh
# Sized integrators at every corner and crossing
# usage: tclsh doc/runs/integrator_corners.tcl [-sizing FILE] [-netlists DIR] [-work DIR] [-jobs N]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require charz
package require netlist

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail $channel
    }
    set text [read $channel]
    close $channel
    return $text
}

proc fail {message} {
    puts stderr "integrator_corners: $message"
    exit 1
}

set options [dict create -sizing [file join $root sizing channel.tcl] \
    -netlists [file join $root netlists] -work [file join $root build runs integrator_corners] -jobs 4]
if {[llength $argv] % 2} {
    fail "usage: integrator_corners.tcl \[-sizing FILE\] \[-netlists DIR\] \[-work DIR\] \[-jobs N\]"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "unknown option $key"
    }
    dict set options $key $value
}
dict with options {}
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk_root sky130A libs.tech combined]

# read the sizes and predictions
set sizing [read_file ${-sizing}]
regsub -all -line {^\s*#.*$} $sizing {} sizing
foreach key {csa integrator_x1 integrator_x8 chain} {
    if {![dict exists $sizing $key]} {
        fail "${-sizing}: no $key"
    }
}
set corners [dict get [charz::corner_set [file join $root signoff channel.limits.toml] \
    [file join $root spec crossings.toml]] corners]
set bench [split [read_file [file join $root tests cases integrator_tt.sp]] \n]

# levels of each branch: x1 rises from a low reference, x8 falls from a high one
set cf_tt [dict get $sizing csa predictions tt cf_pf]
set gain [expr {[dict get $sizing gain8 sizes cin_units]/[dict get $sizing gain8 sizes cfb_units]}]
set levels [dict create \
    integrator_x1 [dict create ref_v 0.5 in_v 1.3 sense 1 swing_v 0.9 \
        step_v [format %.3g [expr {10.0/$cf_tt}]]] \
    integrator_x8 [dict create ref_v 1.3 in_v 0.5 sense -1 swing_v 0.9 \
        step_v [format %.3g [expr {$gain*1.25/$cf_tt}]]]]

# write one deck a cell and corner
set folders {}
foreach cell {integrator_x1 integrator_x8} {
    set text [read_file [file join ${-netlists} $cell.spice]]
    set text [string map [list ".subckt $cell " ".subckt integrator " ".ends $cell" ".ends integrator"] $text]
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join ${-work} ${cell}_$name]
        file mkdir $folder
        set out [open [file join $folder cell.spice] w]
        puts -nonewline $out $text
        close $out
        set params [dict merge [dict get $levels $cell] [dict create vdd [dict get $corner vdd] \
            ibias_ua [dict get $sizing $cell sizes ibias_ua]]]
        dict set params small_v [format %.3g [expr {[dict get $params step_v]/10.0}]]
        set deck [list "* $cell at $name" {*}[charz::model_cards $kit $corner] \
            ".temp [dict get $corner temp]" ".include [file join $folder cell.spice]" \
            {*}[netlist::bench_params [lrange $bench 1 end] $params]]
        set out [open [file join $folder run.sp] w]
        puts $out [join $deck \n]
        close $out
        lappend folders $folder
    }
}

# run the decks, jobs at a time
puts "integrator_corners: running [llength $folders] ngspice decks, ${-jobs} at a time"
set list [file join ${-work} folders.txt]
set out [open $list w]
puts $out [join $folders \n]
close $out
if {[catch {exec sh -c "xargs -P ${-jobs} -I@ sh -c 'cd @ && ngspice -b run.sp >run.log 2>&1; echo \$? >rc' <'$list'"} message]} {
    fail "ngspice runs: $message"
}

# read the figures
set figures {}
foreach folder $folders {
    set log [read_file [file join $folder run.log]]
    if {[string trim [read_file [file join $folder rc]]] ne "0"
            || [regexp -line -nocase {^\s*error\M|simulation interrupted|could not find} $log]} {
        fail "[file tail $folder]: ngspice failed, see [file join $folder run.log]"
    }
    set values {}
    foreach {-> key value} [regexp -all -inline -line {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $log] {
        if {[charz::is_number $value]} {
            dict set values $key $value
        }
    }
    dict set figures [file tail $folder] $values
}
set out [open [file join ${-work} figures.tcl] w]
puts $out $figures
close $out

# table against the predictions: tau without the source's resistance, since
# the bench drives the branch from a source
puts ".. list-table::\n   :header-rows: 1\n"
set columns {cell corner tau_pred_ns tau_small_ns gain_pred gain_ratio_small gain_ratio a0 a0_high
    high_v droop_mv recovery_ns pedestal_mv peak_out_ma idd_ma ron_gate_ohm}
puts "   * - [lindex $columns 0]"
foreach column [lrange $columns 1 end] {
    puts "     - ``$column``"
}
foreach cell {integrator_x1 integrator_x8} {
    set output [string range $cell end-1 end]
    foreach corner $corners {
        set name [dict get $corner name]
        set values [dict get $figures ${cell}_$name]
        set prediction [dict get $sizing chain predictions $name]
        if {$output eq "x1"} {
            set csa [dict get $sizing csa predictions $name]
            set x [format %g [expr {round(2*[dict get $prediction x_x1])/2.0}]]
            set source [expr {[dict get $csa ct_pf]/([dict get $csa gm_in_ms]*1e-3*[dict get $csa cf_cal_x${x}_pf])}]
        } else {
            set source [dict get $prediction ro8_ohm]
        }
        if {![dict exists $values c1_pf]} {
            fail "${cell}_$name: the bench printed no c1_pf"
        }
        set tau_pred [expr {[dict get $prediction tau_${output}_ns] - $source*[dict get $values c1_pf]*1e-3}]
        set gain_pred [expr {1.0 - exp(-200.0/$tau_pred)}]
        set row [list $output $name [format %.4g $tau_pred] [format %.4g [dict get $values tau_small_ns]] \
            [format %.4f $gain_pred]]
        foreach key [lrange $columns 5 end] {
            if {![dict exists $values $key]} {
                fail "${cell}_$name: the bench printed no $key"
            }
            lappend row [format %.4g [dict get $values $key]]
        }
        puts "   * - [lindex $row 0]"
        foreach value [lrange $row 1 end] {
            puts "     - $value"
        }
    }
}

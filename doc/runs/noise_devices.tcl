#!/usr/bin/env tclsh
# ENC of named devices on the noise bench
# Reads the tables that doc/runs/noise_corners.tcl left for one corner and
# prints each named device's ENC at x8, its 1/f and channel parts, and their
# sum in quadrature, as lib/measure weights them.
# usage: tclsh doc/runs/noise_devices.tcl CORNER DEVICE... [-work DIR]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require measure

proc fail {message} {
    puts stderr "noise_devices: $message"
    exit 1
}

set work [file join $root build runs noise_corners]
set words $argv
if {[set at [lsearch -exact $words -work]] >= 0} {
    set work [lindex $words $at+1]
    set words [lreplace $words $at $at+1]
}
if {[llength $words] < 2} {
    fail "usage: noise_devices.tcl CORNER DEVICE... \[-work DIR\]"
}
set devices [lassign $words corner]
set folder [file join $work $corner]

if {[catch {
    set gain [measure::read_sweep [file join $folder gain.txt] "gain table"]
    set noise [measure::read_sweep [file join $folder noise_x8.txt] "noise table"]
    set frequencies [measure::column $noise frequency "noise at x8"]
    set collection [measure::collection $frequencies [measure::column $gain im_x8 "gain at x8"] 200e-9]
    set weights [measure::weights $frequencies [list measure::window_kernel 200e-9] 200e-9]
    set powers [measure::device_powers $noise $frequencies $weights "noise at x8"]
} message]} {
    fail $message
}
set to_e [expr {1.0/([dict get $collection gain_v_c]*$measure::electron)}]
set sum 0.0
foreach device $devices {
    if {![dict exists $powers $device]} {
        fail "$corner: no device $device on the bench"
    }
    set entry [dict get $powers $device]
    set sum [expr {$sum + [dict get $entry total]}]
    set parts [lmap part {flicker channel} {
        expr {[dict exists $entry $part] ? [format "%s %.0f" $part [expr {sqrt([dict get $entry $part])*$to_e}]] : "$part -"}
    }]
    puts [format "noise_devices: %s %s: %.0f e- (%s)" $corner $device [expr {sqrt([dict get $entry total])*$to_e}] [join $parts ", "]]
}
puts [format "noise_devices: %s: %.0f e- in quadrature" $corner [expr {sqrt($sum)*$to_e}]]

# Noise bench tests on the channel
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
lappend auto_path [file join $root lib]
package require measure
package require netlist

set scratch [file join $root build tests noise_bench]
file delete -force $scratch
file mkdir $scratch

# every cell's netlist in one file
set netlists [file join $scratch cells.spice]
set channel [open $netlists w]
foreach path [lsort [glob [file join $root netlists *.spice]]] {
    puts $channel [read_file $path]
}
close $channel

# lines of a deck between its title and its control block
proc circuit_lines {path} {
    set lines [split [read_file $path] \n]
    set end [lsearch -exact $lines .control]
    lsearch -all -inline -not -regexp [lrange $lines 1 $end-1] {^\s*(\*.*)?$}
}

test noise-bench-twin {the gain case is the noise bench's circuit with one charge source added} -body {
    set bench [circuit_lines [file join $root benches noise.sp]]
    set case [circuit_lines [file join $tests_dir cases noise_gain_tt.sp]]
    list [lsearch -all -inline -not -exact $case [lsearch -inline -glob $case {iq *}]] [llength [lsearch -all -glob $case {iq *}]]
} -result [list [circuit_lines [file join $root benches noise.sp]] 1]

set run [file join $scratch gain]
set figures [run_case noise_gain $run $netlists noise_gain_tt.sp]

test noise-bench-gain {the charge gain at the window's end from the .ac's sine integral is the transient's within 1 %, at both outputs} -body {
    set columns [measure::read_sweep [file join $run gain.txt] "gain table"]
    set frequencies [dict get $columns frequency]
    set results {}
    foreach output {x8 x1} {
        set collection [measure::collection $frequencies [dict get $columns im_$output] 200e-9]
        set from_ac [expr {[dict get $collection gain_v_c]*1e-12}]
        puts "    gain_${output}_v_pc: .ac $from_ac, transient [dict get $figures gain_${output}_v_pc]"
        lappend results [near $from_ac [dict get $figures gain_${output}_v_pc] 0.01]
        if {$output eq "x8"} {
            set t63_ns [expr {[dict get $collection t63_s]*1e9}]
            puts "    t63_x8_ns: .ac $t63_ns, transient [dict get $figures t63_x8_ns]"
            lappend results [near $t63_ns [dict get $figures t63_x8_ns] 0.02]
        }
    }
    set results
} -result {1 1 1}

test noise-bench-post-fails {the bench's figure script fails without its corner, and on a folder with no tables} -body {
    set env_before [array get ::env]
    unset -nocomplain ::env(SIGNOFF_CORNER)
    set ::env(SIGNOFF_DIR) $scratch
    set no_corner [catch {exec tclsh [file join $root benches noise_enc.tcl] 2>@1} message_corner]
    set ::env(SIGNOFF_CORNER) tt
    set no_tables [catch {exec tclsh [file join $root benches noise_enc.tcl] 2>@1} message_tables]
    array unset ::env SIGNOFF_*
    array set ::env $env_before
    list $no_corner [string match *SIGNOFF_CORNER* $message_corner] $no_tables [string match {*no such gain table*} $message_tables]
} -result {1 1 1 1}

test noise-bench-sizer {the sizer's ENC at each output within 20 % of the bench at every corner and crossing, or listed} -body {
    set sizing [read_file [file join $root sizing channel.tcl]]
    regsub -all -line {^\s*#.*$} $sizing {} sizing
    # the bench at every corner and crossing, run outside CI by doc/runs/noise_corners.tcl
    set corners [measure::read_corner_figures [file join $root doc runs noise_corners.csv]]
    set results {}
    foreach output {x8 x1} {
        set inside 1
        set worst 0.0
        dict for {name row} $corners {
            set bench [dict get $row enc_${output}_e]
            set predicted [dict get $sizing chain predictions $name enc_${output}_e]
            set off [expr {double($predicted)/$bench - 1.0}]
            puts [format "    %s %s: sizer %.0f against bench %.0f e- (%+.1f %%)" $output $name $predicted $bench [expr {100*$off}]]
            if {abs($off) > 0.20} {
                set inside 0
            }
        }
        lappend results [met_or_listed $inside sizer:enc_${output}_model "the sizer's $output ENC is more than 20 % off the bench"]
    }
    list [llength [dict keys $corners]] {*}$results
} -result {7 ok ok}

cleanupTests

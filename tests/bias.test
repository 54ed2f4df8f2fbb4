# Bias cell sizing, netlist and bench tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
lappend auto_path [file join $root lib]
package require sizer
package require netlist

set spec [dict create vdd_v 1.8 cd_pf 100 window_ns 200 full_scale_pc 10 polarity holes \
    leakage_na 30 idd_max_ma 1.0 enc_max_e 4000 gain_x1 1 gain_x8 8 iref_ua 10 iref_tolerance_pct 3]
set sizing [read_file [file join $root sizing channel.tcl]]
regsub -all -line {^\s*#.*$} $sizing {} sizing
set sizes [dict get $sizing bias sizes]

test bias-ratio {10 uA into 10.9 uA takes 12 line units over 11, 0.08 % high} -body {
    set chosen [sizer::bias_sizes $spec 10.9]
    list [dict get $chosen reference_units] [dict get $chosen line_units] [dict get $chosen branch_units]
} -result {11 12 2}

test bias-ratio-none {a ratio that no 4 to 40 units reach within 0.5 % fails} -body {
    failure {sizer::bias_sizes [dict replace $spec iref_ua 0.5] 10.9}
} -match glob -result "bias: no whole ratio of 4 to 40 units within 0.5 % turns 0.5 uA into 10.9 uA"

test bias-units {the cell draws its four lines and its diode branch, 4 + 2/12 ibias units} -body {
    format %.4f [netlist::bias_units $sizes]
} -result 4.1667

test bias-check-ratio {a line ratio just past 0.5 % off ibias fails, one just within passes} -body {
    # 12/11 of 10 uA is 10.909 uA: 0.5 % off 10.855 and 10.964 uA
    list [failure {netlist::check_bias [dict replace $sizes ibias_ua 10.85]}] \
        [netlist::check_bias [dict replace $sizes ibias_ua 10.86]]
} -match glob -result {{bias sizes: line_units 12 over reference_units 11 give*off ibias_ua 10.85} {}}

test bias-check-garbled {missing, unknown, garbled and out-of-range sizes fail naming the key} -body {
    list [failure {netlist::check_bias [dict remove $sizes line_units]}] \
        [failure {netlist::check_bias [dict replace $sizes extra 1]}] \
        [failure {netlist::check_bias [dict replace $sizes line_units 12x]}] \
        [failure {netlist::check_bias [dict replace $sizes iref_ua 8.99]}] \
        [failure {netlist::check_bias [dict replace $sizes branch_units 3]}]
} -match glob -result {{*missing line_units} {*unknown key extra*} {*line_units must be a whole number, not '12x'} {*iref_ua is 8.99*} {*branch_units is 3, more than a quarter*}}

test bias-netlist {the committed bias netlist is the sizes' netlist, one subcircuit without m= on own cells} -body {
    set text [netlist::bias $sizes "tclsh bin/bookend netlist"]
    list [expr {$text eq [read_file [file join $root netlists bias.spice]]}] \
        [regexp -all -line {^\.subckt} $text] [regexp -all -line {^x\S+ .* bias .*m=} $text]
} -result {1 1 0}

# the sized cell at tt against its units
set scratch [file join $root build tests bias]
file delete -force $scratch
set figures [run_case bias $scratch [file join $root netlists bias.spice] bias_tt.sp]
set line_ua [expr {10.0*[dict get $sizes line_units]/[dict get $sizes reference_units]}]

test bias-lines {each line at tt within 20 % of iref times its ratio} -body {
    lsort -unique [lmap name {csa gain8 x1 x8} {
        predicted_or_listed [dict get $figures ibias_${name}_ua] $line_ua sizer:bias_$name
    }]
} -result ok

test bias-current {the cell's supply current at tt within 20 % of its units, and within 0.05 mA at iref 3 % high} -body {
    list [predicted_or_listed [dict get $figures idd_ma] \
        [expr {[netlist::bias_units $sizes]*$line_ua*1e-3}] sizer:bias_current] \
        [expr {[dict get $figures idd_high_ma] <= 0.05}]
} -result {ok 1}

cleanupTests

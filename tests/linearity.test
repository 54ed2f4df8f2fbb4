# Linearity figure tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
set scratch [file join $root build tests linearity]
lappend auto_path [file join $root lib]
package require measure

file delete -force $scratch
file mkdir $scratch

# Eight charges 0 to 7 on the line 0.1 q + 0.5, one of them d above it. By
# hand, with the mean charge 3.5 and Sxx = 42, that point moves the fitted
# slope by d (q - 3.5)/42 and the intercept by d/8 - 3.5 d (q - 3.5)/42, so
# at q = 7 or q = 0 the point stays d (1 - 1/8 - 3.5^2/42) = 0.58333 d from
# the line, and the slope is 0.1 + d/12 or 0.1 - d/12.
proc raised {at d} {
    set charges {0 1 2 3 4 5 6 7}
    set outputs [lmap q $charges {expr {0.1*$q + 0.5 + ($q == $at ? $d : 0.0)}}]
    list $charges $outputs
}
proc hand_inl {at d} {
    set slope [expr {$at == 7 ? 0.1 + $d/12.0 : 0.1 - $d/12.0}]
    expr {100.0*0.58333333333333333*$d/(7.0*$slope)}
}

test linearity-hand-last {INL with the worst point last against the hand calculation} -body {
    lassign [raised 7 0.01] charges outputs
    set result [measure::inl $charges $outputs 7]
    puts [format "    inl %.6f %% against %.6f %% by hand" [dict get $result inl_pct] [hand_inl 7 0.01]]
    list [near [dict get $result inl_pct] [hand_inl 7 0.01] 1e-9] [dict get $result worst_q_pc] \
        [near [dict get $result slope_v_pc] [expr {0.1 + 0.01/12}] 1e-12]
} -result {1 7 1}

test linearity-hand-first {INL with the worst point first against the hand calculation} -body {
    lassign [raised 0 0.01] charges outputs
    set result [measure::inl $charges $outputs 7]
    list [near [dict get $result inl_pct] [hand_inl 0 0.01] 1e-9] [dict get $result worst_q_pc] \
        [near [dict get $result slope_v_pc] [expr {0.1 - 0.01/12}] 1e-12]
} -result {1 0 1}

test linearity-order {the same points in reverse order give the same INL and worst point} -body {
    lassign [raised 7 0.01] charges outputs
    set forward [measure::inl $charges $outputs 7]
    set backward [measure::inl [lreverse $charges] [lreverse $outputs] 7]
    list [near [dict get $forward inl_pct] [dict get $backward inl_pct] 1e-12] [dict get $backward worst_q_pc]
} -result {1 7}

test linearity-just-past {one point that puts INL just past 0.5 % reads past it, and one just short reads within} -body {
    # 0.58333 d/(7 (0.1 + d/12)) = 0.5 % at d = 0.0060907
    lassign [raised 7 0.0061] charges outputs
    set past [dict get [measure::inl $charges $outputs 7] inl_pct]
    lassign [raised 7 0.0060] charges outputs
    set within [dict get [measure::inl $charges $outputs 7] inl_pct]
    puts [format "    just past %.4f %%, just within %.4f %%" $past $within]
    list [expr {$past > 0.5 && $past < 0.51}] [expr {$within < 0.5 && $within > 0.49}]
} -result {1 1}

test linearity-falling {a falling output (x8) gives the same INL as its mirror image} -body {
    lassign [raised 7 0.01] charges outputs
    set rising [measure::inl $charges $outputs 7]
    set falling [measure::inl $charges [lmap v $outputs {expr {2.0 - $v}}] 7]
    list [near [dict get $rising inl_pct] [dict get $falling inl_pct] 1e-12] \
        [expr {[dict get $falling slope_v_pc] < 0}]
} -result {1 1}

test linearity-flat {an output that does not move, or one charge only, fails} -body {
    list [failure {measure::inl {0 1 2} {1 1 1} 2}] [failure {measure::fit_line {1 1 1} {1 2 3}}] \
        [failure {measure::fit_line {1} {1}}]
} -result {{linearity: the output does not move with charge} {linearity: every point has the same charge} {linearity: a line needs two points or more, with one y for each x}}

# a log as the bench prints it: x1 0.08 V/pC from 0.5 V, x8 -0.64 V/pC from 1.3 V
proc bench_log {args} {
    set charges {0 0.15625 0.3125 0.46875 0.625 0.78125 0.9375 1.09375 1.25 2.5 3.75 5 6.25 7.5 8.75 10}
    set lines {"Circuit: * linearity" "xdut.xint_x1.mirror                   0.606515"}
    set n 0
    foreach q $charges {
        set x1 [expr {0.5 + 0.08*$q}]
        set x8 [expr {max(0.1, 1.3 - 0.64*$q)}]
        lappend lines "linearity point $n: q_pc $q x1_v [format %.6g $x1] x8_v [format %.6g $x8]"
        incr n
    }
    lappend lines "linearity over range: q_pc 10 x8_v 0.1 next_q_pc 0.625 next_x8_v 0.9"
    foreach {pattern replacement} $args {
        set lines [lmap line $lines {regsub -- $pattern $line $replacement}]
    }
    join $lines \n
}

test linearity-figures {the bench's figures from a made-up log: straight lines give no INL, and x8 after over range its error} -body {
    set figures [measure::linearity_figures [bench_log] 10]
    list [expr {[dict get $figures inl_x1_pct] < 1e-4}] [expr {[dict get $figures inl_x8_pct] < 1e-4}] \
        [near [dict get $figures gain_x1_v_pc] 0.08 1e-6] [near [dict get $figures gain_x8_v_pc] -0.64 1e-6] \
        [dict get $figures charges_x1] [dict get $figures charges_x8] \
        [near [dict get $figures recovery_x8_pct] [expr {100.0*(0.9 - 0.9)/0.8}] 1e-9]
} -result {1 1 1 1 9 9 1}

test linearity-recovery {x8 in the next cycle 8 mV off its clean point is 1 % of its 0.8 V full scale} -body {
    set figures [measure::linearity_figures [bench_log {next_x8_v 0.9$} {next_x8_v 0.908}] 10]
    near [dict get $figures recovery_x8_pct] 1.0 1e-4
} -result 1

test linearity-garbled {a garbled, missing or repeated value fails} -body {
    list [failure {measure::linearity_figures [bench_log {x8_v 1.3$} {x8_v nan}] 10}] \
        [failure {measure::linearity_figures [bench_log {^(linearity point 3: q_pc \S+ x1_v \S+) x8_v \S+} {\1}] 10}] \
        [failure {measure::linearity_figures [bench_log {^linearity point 4:} {linearity point 5:}] 10}] \
        [failure {measure::linearity_figures [bench_log {^linearity over range.*$} {}] 10}] \
        [failure {measure::linearity_figures [bench_log {^(linearity point 2: q_pc \S+ x1_v) .*$} {\1}] 10}] \
        [failure {measure::linearity_figures "" 10}]
} -result {{linearity: point 0: x8_v is 'nan', not a number} {linearity: point 3: no x8_v} {linearity: point 5 is printed twice} {linearity: the log holds no over-range line} {linearity: point 2: an odd count of words in 'q_pc 0.3125 x1_v'} {linearity: the log holds no points}}

test linearity-few {fewer than eight charges on an output fails} -body {
    # without points 9 to 15, x1 keeps 0 and 1.25 pC of its steps of 1.25 pC
    failure {measure::linearity_figures [bench_log {^linearity point (1[0-5]|9):.*$} {}] 10}
} -result {linearity: x1 has 2 charges up to 10 pC, fewer than eight}

test linearity-post-fails {the bench's figure script fails without its folder, and on a folder with no log} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set unset [catch {exec [info nameofexecutable] [file join $root benches linearity_inl.tcl] 2>@1} message]
    set ::env(SIGNOFF_DIR) [file join $scratch empty]
    file mkdir $::env(SIGNOFF_DIR)
    set empty [catch {exec [info nameofexecutable] [file join $root benches linearity_inl.tcl] 2>@1} message_empty]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $unset [string match "*SIGNOFF_DIR is not set*" $message] $empty [string match "*linearity log*" $message_empty]
} -result {1 1 1 1}

test linearity-post-prints {the figure script prints each figure as name = number from a log it reads} -body {
    set folder [file join $scratch good]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel [bench_log]
    close $channel
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] [file join $root benches linearity_inl.tcl]]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list [regexp -line {^inl_x1_pct = \S+$} $output] [regexp -line {^inl_x8_pct = \S+$} $output] \
        [regexp -line {^recovery_x8_pct = \S+$} $output]
} -result {1 1 1}

cleanupTests

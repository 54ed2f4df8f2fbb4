# Pedestal spread tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
source [file join $root doc runs pedestal_spread.tcl]
set cases [file join $tests_dir cases]
puts "pedestal_spread tests: reading made-up logs and netlist lines"

test pedestal-spread-hand {1, 2, 4 and 7 have mean 3.5 and sample sigma sqrt(21/3), in either order} -body {
    lassign [pedestal::spread {1 2 4 7}] mean sigma
    lassign [pedestal::spread {7 4 2 1}] mean_reversed sigma_reversed
    list $mean [near $sigma [expr {sqrt(7.0)}] 1e-12] $mean_reversed [near $sigma_reversed $sigma 1e-12]
} -result {3.5 1 3.5 1}

test pedestal-spread-two {two values, the fewest, give their mean and sample sigma} -body {
    lassign [pedestal::spread {3 1}] mean sigma
    list $mean [near $sigma [expr {sqrt(2.0)}] 1e-12]
} -result {2.0 1}

test pedestal-spread-garbled {one value, or a value that is not a number, fails} -body {
    list [failure {pedestal::spread {4.2}}] [failure {pedestal::spread {1 2x 3}}] \
        [failure {pedestal::spread {1 nan 3}}]
} -result {{a spread needs two values or more, not 1} {'2x' is not a number} {'nan' is not a number}}

test pedestal-log-good {a log gives its offset and pedestal} -body {
    pedestal::read_log [read_file [file join $cases pedestal_good.log]]
} -result {offset_mv 4.811853e-02 pedestal_mv 1.464969e+01}

test pedestal-log-bad {a garbled figure, a missing pedestal, an ngspice error and a figure printed twice fail} -body {
    set good [read_file [file join $cases pedestal_good.log]]
    list [failure {pedestal::read_log [read_file [file join $cases pedestal_garbled.log]]}] \
        [failure {pedestal::read_log [read_file [file join $cases pedestal_no_pedestal.log]]}] \
        [failure {pedestal::read_log [read_file [file join $cases pedestal_failed.log]]}] \
        [failure {pedestal::read_log "$good\npedestal_mv = 1.5e+01\n"}] \
        [failure {pedestal::read_log [string map {1.464969e+01 nan} $good]}]
} -result {{pedestal_mv is not a number: 'pedestal_mv = 1.46x969e+01'} {no pedestal_mv} {ngspice reports 'Error: measure  pedestal_v  (FIND) : out of interval'} {pedestal_mv is printed 2 times} {pedestal_mv is not a number: 'pedestal_mv = nan'}}

test pedestal-log-railed {an offset just within 50 mV passes, one just beyond either way fails} -body {
    set good [read_file [file join $cases pedestal_good.log]]
    list [dict get [pedestal::read_log [string map {4.811853e-02 -4.99e+01} $good]] offset_mv] \
        [failure {pedestal::read_log [string map {4.811853e-02 5.01e+01} $good]}] \
        [failure {pedestal::read_log [string map {4.811853e-02 -5.01e+01} $good]}]
} -result {-4.99e+01 {offset_mv 5.01e+01 is beyond 50 mV either way, so the OTA is railed} {offset_mv -5.01e+01 is beyond 50 mV either way, so the OTA is railed}}

test pedestal-mult {kit lines with m=N gain mult=N; own cells, lines without m= and lines with mult= stay} -body {
    set lines [split [read_file [file join $cases pedestal_mult.spice]] \n]
    set changed [split [pedestal::add_mult [join $lines \n]] \n]
    list [lindex $changed 1] [lindex $changed 2] [expr {[lrange $changed 3 end] eq [lrange $lines 3 end]}]
} -result {{xmil fold_left inv tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 m=24 mult=24} {xc1 branch switch_in sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08 m=3 mult=3} 1}

test pedestal-mult-continuation {a continuation line fails rather than going unread} -body {
    failure {pedestal::add_mult "xmil a b c d sky130_fd_pr__nfet_01v8 w=5\n+ l=0.9 m=24"}
} -result {continuation line '+ l=0.9 m=24' is not read}

test pedestal-wrapper {the bench's eight ports pass through, others fail} -body {
    set eight "* cell\n.subckt integrator_x1 in out ref rst_int gate ibias vdd vss\n.ends integrator_x1"
    list [lindex [pedestal::wrapper integrator_x1 [pedestal::subckt_ports $eight integrator_x1]] 1] \
        [failure {pedestal::wrapper integrator_x8 {in out ref rst_int gate ibias x8trim0 vdd vss}}] \
        [failure {pedestal::subckt_ports $eight integrator_x8}]
} -result {{xcell in out ref rst_int gate ibias vdd vss integrator_x1} {integrator_x8 has ports 'in out ref rst_int gate ibias x8trim0 vdd vss', not 'in out ref rst_int gate ibias vdd vss'} {no .subckt integrator_x8 line}}

# Run the script with options it must refuse before it writes or runs anything
proc refused {args} {
    set script [file join $::root doc runs pedestal_spread.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args} message]
    list $status [string trim $message]
}

test pedestal-options {one sample, seed 0, no jobs and an unknown option are refused} -body {
    puts "pedestal_spread tests: running the script with refused options"
    list [refused -samples 1] [refused -seed 0] [refused -jobs 0] [refused -seeds 4]
} -match glob -result {{1 {pedestal_spread: -samples must be a whole number of 2 or more, not '1'}} {1 {pedestal_spread: -seed must be a whole number of 1 or more, not '0'}} {1 {pedestal_spread: -jobs must be a whole number of 1 or more, not '0'}} {1 {pedestal_spread: unknown option -seeds;*}}}

cleanupTests

# Channel top tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
lappend auto_path [file join $root lib]
package require netlist

set scratch [file join $root build tests channel]
file delete -force $scratch
file mkdir $scratch
set sizing [read_file [file join $root sizing channel.tcl]]
regsub -all -line {^\s*#.*$} $sizing {} sizing
set cell_names {csa gain_trim cal_inj gain8 integrator_x1 integrator_x8 ped_trim_x1 ped_trim_x8 bias}
set cells {}
foreach cell $cell_names {
    dict set cells $cell [dict get $sizing $cell sizes]
}
set command "tclsh bin/bookend netlist"
set text [read_file [file join $root netlists channel.spice]]

test channel-netlist {the committed channel netlist is the one the committed sizes give} -body {
    expr {[netlist::channel $cells $command] eq $text}
} -result 1

test channel-ports {the channel's ports are the architecture's, buses most significant bit first} -body {
    regexp -line {^\.subckt channel (.*)$} $text -> ports
    set ports
} -result {in vdd vss iref rst_csa rst_int gate tp cal_en gtrim3 gtrim2 gtrim1 gtrim0 x8trim3 x8trim2 x8trim1 x8trim0 ptrim_x1_4 ptrim_x1_3 ptrim_x1_2 ptrim_x1_1 ptrim_x1_0 ptrim_x8_4 ptrim_x8_3 ptrim_x8_2 ptrim_x8_1 ptrim_x8_0 out_x1 out_x8}

test channel-instances {every cell is instanced once with as many nets as its ports, and none with m=} -body {
    set problems {}
    foreach cell $cell_names {
        set cell_text [read_file [file join $root netlists $cell.spice]]
        regexp -line "^\\.subckt $cell (.*)\$" $cell_text -> ports
        set lines [regexp -all -inline -line "^x\\S+ .* $cell\$" $text]
        if {[llength $lines] != 1} {
            lappend problems "$cell instanced [llength $lines] times"
            continue
        }
        if {[llength [lindex $lines 0]] - 2 != [llength $ports]} {
            lappend problems "$cell has [expr {[llength [lindex $lines 0]] - 2}] nets for [llength $ports] ports"
        }
    }
    if {[regexp -line {^x.* m=} $text]} {
        lappend problems "an instance carries m="
    }
    set problems
} -result {}

test channel-missing-cell {a channel without a cell's sizes, or with DACs of two widths, fails} -body {
    list [failure {netlist::channel [dict remove $cells gain8] x}] \
        [failure {netlist::channel [dict replace $cells ped_trim_x8 [dict replace [dict get $cells ped_trim_x8] bits 4]] x}]
} -match glob -result {{channel: no sizes of gain8} {channel: the pedestal DACs have 5 and 4 bits*}}

# every cell's netlist in one file for the benches
set netlists [file join $scratch cells.spice]
set channel [open $netlists w]
foreach cell [list {*}$cell_names channel] {
    puts $channel [read_file [file join $root netlists $cell.spice]]
}
close $channel

set op [run_case channel_op [file join $scratch op] $netlists channel_op_tt.sp]
set csa_tt [dict get $sizing csa predictions tt]
set chain_tt [dict get $sizing chain predictions tt]
set trims [dict get $sizing trims]

test channel-op-current {the channel's current at tt with iref 3 % high within 20 % of the cells' predictions} -body {
    set predicted [expr {[dict get $csa_tt idd_iref_high_ma] + [dict get $chain_tt chain_current_ma]
        + ([dict get $trims pedestal_x1 predictions tt current_ua] + [dict get $trims pedestal_x8 predictions tt current_ua])*1e-3}]
    list [predicted_or_listed [dict get $op idd_high_ma] $predicted sizer:channel_current] \
        [expr {[dict get $op idd_high_ma] <= 1.0}]
} -result {ok 1}

test channel-op-levels {the csa rests at its reset level, each output at its reference, and each reference at code 16} -body {
    set results [list [expr {abs([dict get $op reset_v] - [dict get $csa_tt reset_v]) < 0.02}]]
    foreach output {x1 x8} {
        set dac [dict get $trims pedestal_$output]
        set code_16 [expr {[dict get $dac ref_code_0_v] + 16*[dict get $dac lsb_mv]*1e-3}]
        lappend results [expr {abs([dict get $op ref_${output}_v] - $code_16) < [dict get $dac lsb_mv]*1e-3}] \
            [expr {abs([dict get $op rest_${output}_v] - [dict get $op ref_${output}_v]) < 1e-3}]
    }
    set results
} -result {1 1 1 1 1}

set event [run_case channel_event [file join $scratch event] $netlists channel_event_tt.sp]

test channel-event-x1 {the x1 output at tt after a 1 pC event within 20 % of the predicted gain, rising} -body {
    list [predicted_or_listed [dict get $event gain_x1_v_pc] [dict get $chain_tt gain_x1_v_pc] sizer:channel_gain_x1] \
        [expr {[dict get $event gain_x1_v_pc] > 0}]
} -result {ok 1}

test channel-event-x8 {the x8 output at tt after a 1 pC event within 20 % of the predicted gain at x8 code 8, falling} -body {
    set x8 [dict get $trims x8_trim]
    set code_8 [expr {[dict get $x8 gain_code_0]*(1.0 + 8*[dict get $x8 cu_pf]/(16*[netlist::mim_pf [dict get $sizing gain8 sizes cap_w_um]]))}]
    list [predicted_or_listed [expr {-[dict get $event gain_x8_v_pc]}] [expr {[dict get $chain_tt gain_x8_v_pc]*$code_8}] \
        sizer:channel_gain_x8] [expr {[dict get $event gain_x8_v_pc] < 0}]
} -result {ok 1}

test channel-event-pulse {the test pulse through Cinj moves x1 by its charge times the gain at tt, within 20 %} -body {
    predicted_or_listed [dict get $event pulse_x1_mv] \
        [expr {[dict get $trims injection charge_pc]*[dict get $chain_tt gain_x1_v_pc]*1e3}] sizer:channel_injection
} -result ok

test channel-event-pedestal {each output's pedestal in the channel at tt within 20 % of the integrator's alone} -body {
    set table [read_file [file join $root sizing pedestal_spread.csv]]
    set results {}
    foreach output {x1 x8} {
        regexp -line "^integrator_$output,tt,1,(\[^,\]+)," $table -> alone
        lappend results [predicted_or_listed [dict get $event pedestal_${output}_mv] $alone sizer:channel_pedestal_$output]
    }
    set results
} -result {ok ok}

cleanupTests

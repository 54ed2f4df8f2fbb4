# x8 path levers and choices tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
lappend auto_path [file join $root lib]
package require sizer

set spec [dict create vdd_v 1.8 cd_pf 100 window_ns 200 full_scale_pc 10 polarity holes \
    leakage_na 30 idd_max_ma 1.0 enc_max_e 4000 gain_x1 1 gain_x8 8 iref_ua 10 iref_tolerance_pct 3]
set inputs [sizer::read_inputs [file join $root tables] [file join $root signoff channel.limits.toml] \
    [file join $root spec crossings.toml]]
set sizing [read_file [file join $root sizing channel.tcl]]
regsub -all -line {^\s*#.*$} $sizing {} sizing
set sizes [dict get $sizing csa sizes]
set choice [dict create device [dict get $sizes input_device] input_l_um [dict get $sizes input_l_um] \
    input_fingers [dict get $sizes input_fingers] sink_res_l_um [dict get $sizes sink_res_l_um] \
    ibias_ua [dict get $sizes ibias_ua]]
lassign [sizer::cf_units $inputs $choice $spec] needed least_room c_low
puts [format "levers tests: %d Cf units hold 10 pC in %.3f V with a %.4f pF unit at cap low" \
    $needed $least_room [expr {$c_low*1e12}]]

# a gain8 option and its point, with its worst ENC and failures
proc option {w_um enc fails} {
    list [dict create w_um $w_um l_um 0.5 cin_pf 5] \
        [dict create candidate c worst_enc_x8_e $enc fails $fails gain8 [dict create w_um $w_um l_um 0.5 cin_pf 5]]
}

test levers-gain8-order {gain8's input of least x8 ENC is chosen, in either order} -body {
    set a [option 300.0 4900.0 {}]
    set b [option 600.0 4700.0 {}]
    list [dict get [sizer::best_gain8 [list $a $b]] w_um] [dict get [sizer::best_gain8 [list $b $a]] w_um]
} -result {600.0 600.0}

test levers-gain8-feasible {an input whose point fails a share is passed over; with none feasible the nearest stands} -body {
    set a [option 300.0 4900.0 {}]
    set b [option 600.0 4700.0 {{the channel draws 1.004 mA with iref 3 % high, above 1 mA}}]
    set c [option 900.0 4800.0 {{one} {two}}]
    list [dict get [sizer::best_gain8 [list $b $a]] w_um] [dict get [sizer::best_gain8 [list $a $b]] w_um] \
        [dict get [sizer::best_gain8 [list $c $b]] w_um] [dict get [sizer::best_gain8 [list $b $c]] w_um]
} -result {300.0 300.0 600.0 600.0}

test levers-gain8-none {options of which none reaches a point fail} -body {
    failure {sizer::best_gain8 [list [list {w_um 1} [dict create fails {{C1x8 of 4.5 units is not whole}}]]]}
} -result "no gain8 input and Cin reach a tau of window/x"

test levers-room-short {Cf one unit short of 10 pC in the least room at cap low is refused} -body {
    set short [sizer::csa_candidate $inputs $spec [dict replace $choice cf_units [expr {$needed - 1}]]]
    set held [expr {($needed - 1)*$c_low*$least_room*1e12}]
    list [expr {$held < 10.0}] [llength [dict get $short fails]] \
        [string match "room * V holds * pC in [expr {$needed - 1}] Cf units with the MiM at its low end, under 10 pC" \
            [lindex [dict get $short fails] 0]]
} -result {1 1 1}

test levers-room-held {Cf of the units the room needs is not refused for room} -body {
    set held [sizer::csa_candidate $inputs $spec [dict replace $choice cf_units $needed]]
    llength [lsearch -all -glob [dict get $held fails] "room *"]
} -result 0

test levers-plate-room {with Cf's plate reset to 0.85 vdd the room is the reference less the floor, and half the Cf holds 10 pC} -body {
    set corner [lindex [dict get $inputs corners] 0]
    set plain [sizer::csa_levels $inputs $choice $corner 1.0]
    set plate [sizer::csa_levels $inputs [dict replace $choice plate_reference 0.85] $corner 1.0]
    lassign [sizer::cf_units $inputs [dict replace $choice plate_reference 0.85] $spec] plate_units
    list [near [dict get $plate reset_v] [expr {0.85*1.8}] 1e-12] \
        [near [dict get $plate room_down_v] [expr {0.85*1.8 - [dict get $plain floor_v]}] 1e-12] \
        [near [dict get $plate load_vsd_v] [expr {0.15*1.8}] 1e-9] \
        [near [dict get $plain load_vsd_v] [dict get $plain vgs_in_v] 1e-12] \
        [expr {$plate_units <= ($needed + 1)/2}]
} -result {1 1 1 1 1}

test levers-plate-fraction {the plate's reference is the least top of the output range over vdd, below every corner's top} -body {
    set fraction [sizer::plate_fraction $inputs $choice]
    set below 1
    foreach corner [dict get $inputs corners] {
        set top [dict get [sizer::csa_levels $inputs $choice $corner 1.0] top_v]
        if {$fraction*[dict get $corner vdd] > $top} {
            set below 0
        }
    }
    list [expr {$fraction > 0.8 && $fraction < 0.95}] $below
} -result {1 1}

test levers-apply-restore {a lever's settings are set and put back as they were} -body {
    set before [lmap part [list $sizer::shares $sizer::chain $sizer::template] {dict merge {} $part}]
    set saved [sizer::apply_lever $inputs current_split $choice]
    set during [list [dict get $sizer::shares rest_current_ma] [dict get $sizer::chain gain8_current_ma]]
    sizer::restore_settings $saved
    set after [lmap part [list $sizer::shares $sizer::chain $sizer::template] {dict merge {} $part}]
    list $during [expr {$after eq $before}]
} -result {{0.3105 0.17} 1}

test levers-unknown {a lever of no known name fails naming the levers} -body {
    failure {sizer::apply_lever $inputs nolever $choice}
} -match glob -result "no lever named nolever (levers: current_split, gain8_cin, plate_reset)"

test levers-gain8-swing {gain8's swing at x8 full scale just past its room is flagged, and just within is not} -body {
    set csa [dict create choice [dict replace $choice cf_units $needed] \
        predictions [dict get $sizing csa predictions]]
    set gain8 [dict create w_um 600.0 l_um 0.5 cin_pf 5]
    set point [sizer::chain_point $inputs $spec $csa c 2.5 4 1 $gain8]
    # the worst corner's swing over its room, then x8 full scale just past and within it
    set ratio 0.0
    dict for {corner figures} [dict get $point corners] {
        set ratio [expr {max($ratio, [dict get $figures gain8_swing_v]/[dict get $figures gain8_room_v])}]
    }
    set saved [dict get $sizer::chain x8_full_scale_pc]
    dict set sizer::chain x8_full_scale_pc [expr {$saved/$ratio*1.01}]
    set past [sizer::chain_point $inputs $spec $csa c 2.5 4 1 $gain8]
    dict set sizer::chain x8_full_scale_pc [expr {$saved/$ratio*0.99}]
    set within [sizer::chain_point $inputs $spec $csa c 2.5 4 1 $gain8]
    dict set sizer::chain x8_full_scale_pc $saved
    # sf_hot and sf_cold share their swing and room, so both may be past
    list [expr {$ratio < 1.0}] [expr {[llength [lsearch -all -glob [dict get $past fails] "*gain8 swings*"]] >= 1}] \
        [llength [lsearch -all -glob [dict get $within fails] "*gain8 swings*"]]
} -result {1 1 0}

test levers-csa-load {gain8's Cin just past the csa's load share is flagged} -body {
    set csa [dict create choice [dict replace $choice cf_units $needed] \
        predictions [dict get $sizing csa predictions]]
    set gain8 [dict create w_um 600.0 l_um 0.5 cin_pf 5]
    set point [sizer::chain_point $inputs $spec $csa c 2.5 4 1 $gain8]
    set load [dict get $point csa_load_f]
    # Cin that puts the load 1 % past and 1 % within load_f
    set other [expr {$load - 5e-12*1.04}]
    set share [dict get $sizer::shares load_f]
    set past_cin [expr {(1.01*$share - $other)/1.04*1e12}]
    set within_cin [expr {(0.99*$share - $other)/1.04*1e12}]
    set past [sizer::chain_point $inputs $spec $csa c 2.5 4 1 [dict replace $gain8 cin_pf $past_cin]]
    set within [sizer::chain_point $inputs $spec $csa c 2.5 4 1 [dict replace $gain8 cin_pf $within_cin]]
    list [llength [lsearch -all -glob [dict get $past fails] "gain8's Cin and C1x1 load the csa*"]] \
        [llength [lsearch -all -glob [dict get $within fails] "gain8's Cin and C1x1 load the csa*"]]
} -result {1 0}

test levers-committed {the committed sizing holds the lever study beside the point as sized} -body {
    set study [dict get $sizing chain levers]
    list [dict keys $study] [dict get $study plate_reset candidate] \
        [expr {[dict get $study sized worst_enc_x8_e] == [dict get $sizing chain x8_path [dict get $sizing chain x8_path chosen] worst_enc_x8_e]}]
} -result {{sized current_split gain8_cin plate_reset} a 1}

cleanupTests

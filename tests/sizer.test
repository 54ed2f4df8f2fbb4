# Sizer and netlister tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
source [file join $tests_dir helpers.tcl]
set scratch [file join $root build tests sizer]
set bookend [file join $root bin bookend]
lappend auto_path [file join $root lib]
package require sizer
package require netlist

set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)]} {
    set pdk_root $env(PDK_ROOT)
}
set kit [file join $pdk_root sky130A libs.tech combined]

file delete -force $scratch
file mkdir $scratch

# Run bookend, return exit status and last line of output
proc bookend {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::bookend {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

set default_spec [dict create vdd_v 1.8 cd_pf 100 window_ns 200 full_scale_pc 10 polarity holes \
    leakage_na 30 idd_max_ma 1.0 enc_max_e 4000 gain_x1 1 gain_x8 8 iref_ua 10 iref_tolerance_pct 3]
set inputs [sizer::read_inputs [file join $root tables] [file join $root signoff channel.limits.toml] \
    [file join $root spec crossings.toml]]
set sizing [read_file [file join $root sizing channel.tcl]]
regsub -all -line {^\s*#.*$} $sizing {} sizing
set sizes [dict get $sizing csa sizes]
set predictions [dict get $sizing csa predictions]

# a candidate with its length, worst ENC and failures
proc candidate {l_um fingers score fails} {
    dict create choice [dict create device pfet_01v8_lvt input_l_um $l_um input_fingers $fingers] \
        score $score fails $fails
}

# choices
test sizer-best-length {the length of less ENC is picked, in either order} -body {
    set short [candidate 0.6 100 3400.0 {}]
    set long [candidate 1 100 3300.0 {}]
    list [dict get [sizer::best_candidate [list $short $long]] choice input_l_um] \
        [dict get [sizer::best_candidate [list $long $short]] choice input_l_um]
} -result {1 1}

test sizer-best-feasible {a candidate that fails a share is never picked} -body {
    set low [candidate 0.5 100 3100.0 {{fs_hot: deficit 0.3 % is above 0.25 %}}]
    set high [candidate 1 100 3300.0 {}]
    list [dict get [sizer::best_candidate [list $low $high]] choice input_l_um] \
        [dict get [sizer::best_candidate [list $high $low]] choice input_l_um] \
        [sizer::best_candidate [list $low]]
} -result {1 1 {}}

test sizer-best-tie {equal ENC picks the smaller input} -body {
    set small [candidate 0.6 80 3300.0 {}]
    set large [candidate 0.6 120 3300.0 {}]
    list [dict get [sizer::best_candidate [list $large $small]] choice input_fingers] \
        [dict get [sizer::best_candidate [list $small $large]] choice input_fingers]
} -result {80 80}

test sizer-device-room {the device with more room is picked, in either order} -body {
    list [sizer::pick_device {pfet_01v8 0.003 pfet_01v8_lvt 0.469}] \
        [sizer::pick_device {pfet_01v8_lvt 0.469 pfet_01v8 0.003}] \
        [sizer::pick_device {pfet_01v8_lvt 0.2 pfet_01v8 0.45}]
} -result {pfet_01v8_lvt pfet_01v8_lvt pfet_01v8}

test sizer-device-rooms {at the default spec lvt has the room for holes and pfet_01v8 next to none} -body {
    set choice [dict create device pfet_01v8_lvt input_l_um 0.6 input_fingers 100 sink_res_l_um 11 ibias_ua 10.9]
    set least_lvt Inf
    set least_pfet Inf
    foreach corner [dict get $inputs corners] {
        set least_lvt [expr {min($least_lvt, [sizer::room [sizer::csa_levels $inputs $choice $corner 1.0] holes])}]
        set other [dict replace $choice device pfet_01v8]
        set least_pfet [expr {min($least_pfet, [sizer::room [sizer::csa_levels $inputs $other $corner 1.0] holes])}]
    }
    list [expr {$least_lvt > 0.4}] [expr {$least_pfet < 0.1}]
} -result {1 1}

# figures against hand calculations
test sizer-bias {csa reference: (1.0/1.03 - 0.25) mA over 66 branches, to 0.1 uA} -body {
    # 0.97087 - 0.25 = 0.72087 mA; /66 = 10.922 uA
    sizer::csa_bias $default_spec
} -result 10.9

test sizer-bias-none {a current that leaves the csa nothing fails naming idd_max_ma} -body {
    failure {sizer::csa_bias [dict replace $default_spec idd_max_ma 0.26]}
} -match glob -result "idd_max_ma: 0.26 mA with iref 3 % high leaves nothing for the csa*"

test sizer-cf-cap-low {Cf holds 10 pC in the least room with the MiM unit at cap low, 1.6079 pF} -body {
    lassign [sizer::cf_units $inputs [dict create device pfet_01v8_lvt input_l_um [dict get $sizes input_l_um] \
        input_fingers [dict get $sizes input_fingers] sink_res_l_um [dict get $sizes sink_res_l_um] \
        ibias_ua [dict get $sizes ibias_ua]] $default_spec] units least_room c_low
    # the least room is at sf, -20 C, 1.71 V: VDD - VSG - floor of the predictions
    set sf_cold [dict get $predictions sf_cold]
    set room [expr {1.71 - [dict get $sf_cold vgs_in_v] - [dict get $sf_cold floor_v]}]
    set hand [expr {int(ceil(10e-12/($room*1.6079e-12)))}]
    list $units [expr {$units == $hand}] [near $least_room $room 1e-4] [dict get $sizes cf_units]
} -result {17 1 1 17}

test sizer-flicker {the csa input's 1/f at tt: the table's K for 160 x 20/0.8 um at its current, referred by Ct as its white term} -body {
    set tt [dict get $predictions tt]
    set table [charz::read_table [file join $root tables noise_pfet_01v8_lvt.csv]]
    set fit [eqn::device_flicker $table tt 0.8 1.2 [expr {[dict get $tt i_in_ma]*1e3/3200}] 3200]
    set ct [expr {[dict get $tt ct_pf]*1e-12}]
    set cf [expr {[dict get $tt cf_cal_pf]*1e-12}]
    set hand [eqn::enc_flicker [list [expr {[dict get $fit k_v2_hz]*($ct/$cf)**2}] [dict get $fit slope]] \
        [expr {1/$cf}] [expr {[dict get $tt tau_ns]*1e-9}] 200e-9]
    list [near [dict get $tt input_flicker_1hz_v2_hz] [dict get $fit k_v2_hz] 1e-4] \
        [near [dict get $tt enc_input_flicker_e] $hand 1e-3] \
        [near [dict get $tt enc_csa_e] [eqn::quadrature {*}[lmap key {input sink load leakage input_flicker
            sink_flicker load_flicker} {dict get $tt enc_${key}_e}]] 1e-4]
} -result {1 1 1}

test sizer-slew {slew at tt: (10 pC + 6.5 pF x 10 pC/Cf)/(64 - 4.5) ibias} -body {
    # Cf 17 x 1.818 pF = 30.906 pF; (10 + 6.5 x 0.32356) pC/(59.5 x 10.9 uA) = 18.662 ns
    set cf [expr {17*1.818e-12}]
    set hand [expr {(10e-12 + 6.5e-12*10e-12/$cf)/(59.5*10.9e-6)*1e9}]
    list [format %.3f $hand] [near [dict get $predictions tt slew_ns] $hand 1e-3]
} -result {18.662 1}

test sizer-current {csa current at iref +3 %: 66 branches of 10.9 uA x 1.03} -body {
    format %.4f [dict get $predictions ss_hot idd_iref_high_ma]
} -result 0.7410

# bad specs
test sizer-spec-just-in {0.98 mA (ibias 10.6 uA) is the least current the csa sizes at} -body {
    set out [file join $scratch in.tcl]
    list [lindex [bookend size [file join $cases spec_idd_0p98.tcl] -out $out] 0] [file isfile $out]
} -result {0 1}

test sizer-spec-just-past {0.975 mA (ibias 10.5 uA) is just past the current budget and fails without writing} -body {
    set out [file join $scratch past.tcl]
    list {*}[bookend size [file join $cases spec_idd_0p975.tcl] -out $out] [file isfile $out]
} -match glob -result {1 {bookend: no csa size meets the spec (enc_max_e 4000, idd_max_ma 0.975)*} 0}

test sizer-spec-missing {a spec without a key fails naming it and writes nothing} -body {
    set out [file join $scratch missing.tcl]
    list {*}[bookend size [file join $cases spec_missing_key.tcl] -out $out] [file isfile $out]
} -match glob -result {1 {bookend: *spec_missing_key.tcl: missing key cd_pf} 0}

test sizer-spec-garbled {a garbled spec fails and writes nothing} -body {
    set out [file join $scratch garbled.tcl]
    list {*}[bookend size [file join $cases spec_garbled.tcl] -out $out] [file isfile $out]
} -match glob -result {1 {bookend: *spec_garbled.tcl: not a spec dict*} 0}

test sizer-spec-unit {a value with a unit on it fails naming the key} -body {
    lindex [bookend size [file join $cases spec_unit_suffix.tcl] -out [file join $scratch unit.tcl]] 1
} -match glob -result {bookend: *cd_pf must be a number in pF, not '100pF'}

test sizer-garbled-passives {a garbled passive table fails} -body {
    set folder [file join $scratch tables_garbled]
    file mkdir $folder
    foreach file [glob [file join $root tables *.csv]] {
        file copy -force $file $folder
    }
    set text [read_file [file join $folder passives.csv]]
    set channel [open [file join $folder passives.csv] w]
    puts -nonewline $channel [string map {,1.818, ,1.8x18,} $text]
    close $channel
    failure {sizer::read_inputs $folder [file join $root signoff channel.limits.toml] ""}
} -match glob -result "*passives.csv:*: c_unit_pf '1.8x18' is not a number"

# netlister
test netlist-hand {the hand sizes give the hand netlist, line for line} -body {
    set text [netlist::csa [netlist::read_sizes [file join $cases csa_sizes_hand.tcl] csa] "tclsh bin/bookend netlist"]
    set generated [lsearch -all -inline -not [split $text \n] "* generated by*"]
    expr {$generated eq [split [read_file [file join $cases csa_hand.spice]] \n]}
} -result 1

test netlist-committed {the committed netlist is the one the committed sizes give} -body {
    set text [netlist::csa $sizes "tclsh bin/bookend netlist"]
    expr {$text eq [read_file [file join $root netlists csa.spice]]}
} -result 1

test netlist-off-template {a sink the template does not draw fails} -body {
    failure {netlist::csa [netlist::read_sizes [file join $cases csa_sizes_sink70.tcl] csa] x}
} -result "csa sizes: sink_fingers is 70, and the csa template draws 64"

test netlist-missing {sizes without a key fail} -body {
    failure {netlist::csa [netlist::read_sizes [file join $cases csa_sizes_no_cf.tcl] csa] x}
} -result "csa sizes: missing cf_units"

test netlist-no-file {a missing sizing file fails} -body {
    failure {netlist::read_sizes [file join $cases no_such_sizing.tcl] csa}
} -match glob -result "*no_such_sizing.tcl: no such sizing file"

# the sized csa's operating point at tt against the prediction
set op_folder [file join $scratch op_tt]
file mkdir $op_folder
set deck [list "* sized csa at tt" ".lib [file join $kit sky130.lib.spice] tt" \
    ".include [file join $root netlists csa.spice]" \
    {*}[lrange [split [read_file [file join $cases csa_op_tt.sp]] \n] 1 end]]
set deck [string map [list ".param ibias_ua=10.9" ".param ibias_ua=[dict get $sizes ibias_ua]"] [join $deck \n]]
set channel [open [file join $op_folder run.sp] w]
puts $channel $deck
close $channel
puts "sizer tests: running ngspice on the sized csa at tt"
set op_figures {}
if {![catch {exec sh -c "cd '$op_folder' && ngspice -b run.sp >run.log 2>&1"}]} {
    foreach {-> key value} [regexp -all -inline -line {^\s*(idd_ma|gm_in_ms)\s*=\s*(\S+)} [read_file [file join $op_folder run.log]]] {
        dict set op_figures $key $value
    }
}

test sizer-op-gm {input gm at tt within 20 % of the prediction} -body {
    predicted_or_listed [dict get $op_figures gm_in_ms] [dict get $predictions tt gm_in_ms] sizer:csa_op_gm
} -result ok

test sizer-op-current {csa current at tt within 20 % of the prediction} -body {
    predicted_or_listed [dict get $op_figures idd_ma] [dict get $predictions tt idd_ma] sizer:csa_op_current
} -result ok

cleanupTests

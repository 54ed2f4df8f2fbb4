# x8 path and integrator sizing tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
source [file join $tests_dir helpers.tcl]
set scratch [file join $root build tests chain]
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

set spec [dict create vdd_v 1.8 cd_pf 100 window_ns 200 full_scale_pc 10 polarity holes \
    leakage_na 30 idd_max_ma 1.0 enc_max_e 4000 gain_x1 1 gain_x8 8 iref_ua 10 iref_tolerance_pct 3]
set inputs [sizer::read_inputs [file join $root tables] [file join $root signoff channel.limits.toml] \
    [file join $root spec crossings.toml]]
puts "chain tests: sizing the csa for the chain"
set csa [sizer::size_csa $inputs $spec]
set gain8_w [sizer::gain8_width $inputs]
set sizing [read_file [file join $root sizing channel.tcl]]
regsub -all -line {^\s*#.*$} $sizing {} sizing

# one point of candidate a at x = 2.5, C2x8 and C2x1 of 2 units each
set point [sizer::chain_point $inputs $spec $csa a 2.5 2 2 $gain8_w]
set tt [dict get $point corners tt budget]
set ss_hot [dict get $point corners ss_hot budget]

test chain-tau-x8 {tau x8 at tt: (R1x8 + Rgate + Ro8 + (1 + CL/C2x8)/gm_ota) C1x8 = window/x} -body {
    set gm_ota [dict get $point corners tt gm_ota]
    set hand [expr {([dict get $point r1x8_ohm] + 300 + [dict get $tt ro8_ohm]
        + (1 + 2e-12/[dict get $point c2x8_f])/$gm_ota)*[dict get $point c1x8_f]}]
    list [near [dict get $tt tau_x8_s] $hand 1e-9] [near $hand 80e-9 1e-9]
} -result {1 1}

test chain-ro8 {Ro8 is the noise gain (Cin + Cfb + Cp)/Cfb over gm8} -body {
    set gm8 [dict get $point corners tt gm8]
    near [dict get $tt ro8_ohm] [expr {[dict get $tt noise_gain8]/$gm8}] 1e-9
} -result 1

test chain-r1-term {x8 R1 term at ss_hot: (Cf/8q) sqrt(2kT (R1 + Rgate)/(tau (1 - e^-x)))} -body {
    lassign [sizer::passive_scales $inputs [lindex [dict get $inputs corners] 1] 0] r_scale
    set cf [expr {[dict get [dict get $csa predictions] ss_hot cf_cal_x2.5_pf]*1e-12}]
    set tau [dict get $ss_hot tau_x8_s]
    set r [expr {[dict get $point r1x8_ohm]*$r_scale + 300}]
    set kt [expr {1.380649e-23*(85 + 273.15)}]
    set hand [expr {$cf/8*sqrt(2*$kt*$r/($tau*(1 - exp(-200e-9/$tau))))/1.602176634e-19}]
    near [dict get $ss_hot terms_x8 r1] $hand 1e-9
} -result 1

test chain-kt-c2 {kT/C2x8 at ss_hot: sqrt(kT/C2) Cf C2/(8 C1 (1 - e^-x))} -body {
    lassign [sizer::passive_scales $inputs [lindex [dict get $inputs corners] 1] 0] r_scale c_scale
    set cf [expr {[dict get [dict get $csa predictions] ss_hot cf_cal_x2.5_pf]*1e-12}]
    set c1 [expr {[dict get $point c1x8_f]*$c_scale}]
    set c2 [expr {[dict get $point c2x8_f]*$c_scale}]
    set tau [dict get $ss_hot tau_x8_s]
    set kt [expr {1.380649e-23*(85 + 273.15)}]
    set hand [expr {sqrt($kt/$c2)*$cf*$c2/(8*$c1*(1 - exp(-200e-9/$tau)))/1.602176634e-19}]
    near [dict get $ss_hot terms_x8 kt_c2] $hand 1e-9
} -result 1

# candidate with its worst ENC and failures
proc chain_candidate {name enc fails} {
    dict create candidate $name x 2.5 worst_enc_x8_e $enc fails $fails
}

test chain-choice-order {the candidate of least x8 ENC is chosen, in either order} -body {
    set a [chain_candidate a 4400.0 {}]
    set b [chain_candidate b 4100.0 {}]
    set c [chain_candidate c 4250.0 {}]
    list [dict get [sizer::best_chain [list $a $b $c]] candidate] \
        [dict get [sizer::best_chain [list $c $b $a]] candidate] \
        [dict get [sizer::best_chain [list $b $a $c]] candidate]
} -result {b b b}

test chain-choice-feasible {a candidate that fails a share is never chosen} -body {
    set a [chain_candidate a 4400.0 {}]
    set b [chain_candidate b 4100.0 {{the OTAs must deliver 69 uA, above 40 uA}}]
    list [dict get [sizer::best_chain [list $a $b]] candidate] \
        [dict get [sizer::best_chain [list $b $a]] candidate] [sizer::best_chain [list $b]]
} -result {a a {}}

test chain-peak-past {a peak current just past what the OTA delivers is flagged} -body {
    set peak [dict get $point peak_ota_ua]
    set saved [dict get $sizer::chain ota_peak_ua]
    dict set sizer::chain ota_peak_ua [expr {$peak*0.99}]
    set past [sizer::chain_point $inputs $spec $csa a 2.5 2 2 $gain8_w]
    dict set sizer::chain ota_peak_ua [expr {$peak*1.01}]
    set within [sizer::chain_point $inputs $spec $csa a 2.5 2 2 $gain8_w]
    dict set sizer::chain ota_peak_ua $saved
    list [llength [lsearch -all -glob [dict get $past fails] "the OTAs must deliver*"]] \
        [llength [lsearch -all -glob [dict get $within fails] "the OTAs must deliver*"]]
} -result {1 0}

test chain-tau-short {a C1x8 too large for gain8 and the OTA alone is refused} -body {
    set large [sizer::chain_point $inputs $spec $csa a 2.5 16 1 $gain8_w]
    lsearch -inline -glob [dict get $large fails] "gain8 and the OTA alone make tau x8*"
} -match glob -result "gain8 and the OTA alone make tau x8 * ns, above 80 ns"

test chain-missing-csa {a csa result without predictions fails} -body {
    failure {sizer::chain_point $inputs $spec [dict create choice {}] a 2.5 1 1 $gain8_w}
} -match glob -result "*predictions*"

test chain-garbled-gain8-sizes {gain8 sizes out of the template's range fail naming the key} -body {
    set sizes [dict get $sizing gain8 sizes]
    list [failure {netlist::gain8 [dict replace $sizes input_fingers 500] x}] \
        [failure {netlist::gain8 [dict remove $sizes cin_units] x}]
} -match glob -result "*input_fingers* *cin_units*"

test chain-netlists {the committed netlists are the ones the committed sizes give} -body {
    set command "tclsh bin/bookend netlist"
    set gain8 [netlist::gain8 [dict get $sizing gain8 sizes] $command]
    set x1 [netlist::integrator_named [dict get $sizing integrator_x1 sizes] $command integrator_x1]
    set x8 [netlist::integrator_named [dict get $sizing integrator_x8 sizes] $command integrator_x8]
    list [expr {$gain8 eq [read_file [file join $root netlists gain8.spice]]}] \
        [expr {$x1 eq [read_file [file join $root netlists integrator_x1.spice]]}] \
        [expr {$x8 eq [read_file [file join $root netlists integrator_x8.spice]]}] \
        [regexp -all -line {^\.subckt} $x8]
} -result {1 1 1 1}

# sized gain8 and x8 integrator at tt against the predictions
proc run_bench {name netlist subckt bench} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [read_file [file join $::root netlists $netlist.spice]]
    set text [string map [list ".subckt $netlist " ".subckt $subckt " ".ends $netlist" ".ends $subckt"] $text]
    set channel [open [file join $folder cell.spice] w]
    puts -nonewline $channel $text
    close $channel
    set lines [split [read_file [file join $::cases $bench]] \n]
    set deck [list "* $name at tt" ".lib [file join $::kit sky130.lib.spice] tt" \
        ".include [file join $folder cell.spice]" {*}[lrange $lines 1 end]]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel
    puts "chain tests: running ngspice on $name"
    set figures {}
    if {![catch {exec sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1"}]} {
        foreach {-> key value} [regexp -all -inline -line {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} \
                [read_file [file join $folder run.log]]] {
            if {[string is double -strict $value]} {
                dict set figures $key $value
            }
        }
    }
    return $figures
}
set chain_tt [dict get $sizing chain predictions tt]
set gain8_figures [run_bench gain8 gain8 gain8 gain8_tt.sp]

test chain-gain8-gm {gain8's input gm at tt within 20 % of the prediction} -body {
    predicted_or_listed [dict get $gain8_figures gm_in_ms] [dict get $chain_tt gm8_ms] sizer:gain8_gm
} -result ok

test chain-gain8-ro {gain8's closed-loop output resistance at tt within 20 % of Ro8} -body {
    predicted_or_listed [dict get $gain8_figures ro_closed_ohm] [dict get $chain_tt ro8_ohm] sizer:gain8_ro8
} -result ok

test chain-gain8-a0 {gain8's open-loop gain at tt is 70 dB or more at rest and up its swing} -body {
    list [expr {[dict get $gain8_figures a0] >= 3162}] [expr {[dict get $gain8_figures a0_swing] >= 3162}]
} -result {1 1}

set x1_figures [run_bench integrator_x1 integrator_x1 integrator integrator_tt.sp]
set x1_sizes [dict get $sizing integrator_x1 sizes]

test chain-integrator-tau {x1 integrator's tau at tt within 20 % of the prediction without the csa's output} -body {
    # the bench drives the branch from a source, so the csa's Ct/(gm Cf) comes off the prediction
    set csa_tt [dict get $sizing csa predictions tt]
    set x [format %g [expr {round(2*[dict get $chain_tt x_x1])/2.0}]]
    set rout [expr {[dict get $csa_tt ct_pf]/([dict get $csa_tt gm_in_ms]*1e-3*[dict get $csa_tt cf_cal_x${x}_pf])}]
    set c1 [expr {[dict get $x1_sizes c1_units]*[netlist::mim_pf [dict get $x1_sizes cap_w_um]]*1e-12}]
    set predicted [expr {[dict get $chain_tt tau_x1_ns] - $rout*$c1*1e9}]
    predicted_or_listed [dict get $x1_figures tau_ns] $predicted sizer:integrator_tau
} -result ok

test chain-integrator-a0 {x1 integrator's OTA has 70 dB or more at rest} -body {
    expr {[dict get $x1_figures a0] >= 3162}
} -result 1

test chain-integrator-a0-high {x1 integrator's OTA has 70 dB or more 1 V above rest} -body {
    met_or_listed [expr {[dict get $x1_figures a0_high] >= 3162}] sizer:integrator_a0_swing \
        "A0 is [dict get $x1_figures a0_high] 1 V above rest"
} -result ok

cleanupTests

# x8 path and integrator sizing tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
set scratch [file join $root build tests chain]
lappend auto_path [file join $root lib]
package require sizer
package require netlist
package require eqn
package require charz


file delete -force $scratch
file mkdir $scratch

set spec [dict create vdd_v 1.8 cd_pf 100 window_ns 200 full_scale_pc 10 polarity holes \
    leakage_na 30 idd_max_ma 1.0 enc_max_e 4000 gain_x1 1 gain_x8 8 iref_ua 10 iref_tolerance_pct 3]
set inputs [sizer::read_inputs [file join $root tables] [file join $root signoff channel.limits.toml] \
    [file join $root spec crossings.toml]]
puts "chain tests: sizing the csa for the chain"
set csa [sizer::size_csa $inputs $spec]
# gain8 as it was before its input was chosen: 15 x 10/0.5 um, Cin 4 pF
set gain8 [dict get $sizer::chain gain8_default]
set gain8_w [dict get $gain8 w_um]
set sizing [read_file [file join $root sizing channel.tcl]]
regsub -all -line {^\s*#.*$} $sizing {} sizing

# one point of candidate a at x = 2.5, C2x8 and C2x1 of 2 units each
set point [sizer::chain_point $inputs $spec $csa a 2.5 2 2 $gain8]
set tt [dict get $point corners tt budget]
set ss_hot [dict get $point corners ss_hot budget]

test chain-tau-x8 {tau x8 at tt: (R1x8 + Rgate + Ro8 + Cc/(C2x8 gm1) + CL/(C2x8 gm2)) C1x8 = window/x} -body {
    set gm1 [dict get $point corners tt gm_ota]
    set gm2 [dict get $point corners tt gm_out]
    set c2 [dict get $point c2x8_f]
    set cc [expr {[lindex [netlist::ota_capacitors [expr {round([dict get $point c1x8_f]/0.35e-12)}] \
        [expr {round($c2/0.35e-12)}]] 0]*1e-12}]
    set hand [expr {([dict get $point r1x8_ohm] + 300 + [dict get $tt ro8_ohm]
        + $cc/($c2*$gm1) + 2e-12/($c2*$gm2))*[dict get $point c1x8_f]}]
    list [near [dict get $tt tau_x8_s] $hand 1e-9] [near $hand 80e-9 1e-9]
} -result {1 1}

test chain-ota-gm {the OTA input's gm at tt is its side current over n kT/q} -body {
    # 14 of 32 units of 3 x 10.9 uA in the tail, half a side: 7.153 uA; n kT/q = 1.4 x 25.85 mV
    set side [expr {[dict get $netlist::ota_units tail]*3*10.9e-6/64}]
    near [dict get $point corners tt gm_ota] [expr {$side/(1.4*1.380649e-23*300.15/1.602176634e-19)}] 1e-9
} -result 1

test chain-ro8 {Ro8 is the noise gain (Cin + Cfb + Cp)/Cfb over gm8} -body {
    set gm8 [dict get $point corners tt gm8]
    near [dict get $tt ro8_ohm] [expr {[dict get $tt noise_gain8]/$gm8}] 1e-9
} -result 1

test chain-x8-branch {x8 branch at tt as simulated: (R1x8 + gate + Ro8 + 1.15 Cc/(C2x8 gm1)) C1x8, behind the csa's 1.2 Ct/(Cf GBP), Ro8 0.75 pF and the OTA's share times (C2x8 + 0.26 pF)} -body {
    set gm1 [dict get $point corners tt gm_ota]
    set c1 [dict get $point c1x8_f]
    set c2 [dict get $point c2x8_f]
    set cc [expr {[lindex [netlist::ota_capacitors [expr {round($c1/0.35e-12)}] [expr {round($c2/0.35e-12)}]] 0]*1e-12}]
    set ota [expr {1.15*$cc/($c2*$gm1)}]
    set gate [dict get $point corners tt delayed gate_x8_ohm]
    set ro8 [dict get $tt ro8_ohm]
    set p [dict get $csa predictions tt]
    set rise [expr {1.2*[dict get $tt ct_f]/([dict get $p cf_cal_x2.5_pf]*1e-12*[dict get $p gbp_rad_s])}]
    set tau [expr {([dict get $point r1x8_ohm] + $gate + $ro8 + $ota)*$c1}]
    set delays [list $rise [expr {$ro8*0.75e-12}] [expr {$ota*($c2 + 0.26e-12)}]]
    puts "    tau $tau s behind $delays s, gate switch $gate ohm"
    list [near [dict get $tt tau_branch_x8_s] $tau 1e-9] \
        {*}[lmap predicted [dict get $tt delays_x8_s] hand $delays {near $predicted $hand 1e-9}] \
        [near [dict get $tt collected_x8] [eqn::collected $tau 200e-9 $delays] 1e-12] \
        [expr {$gate > 300 && $gate < 500}]
} -result {1 1 1 1 1 1}

test chain-r1-term {x8 R1 term at ss_hot: (Cf/8q) sqrt(2kT (R1 + Rgate) (1 - e^-x)/tau)/collected, with the branch's own RC and gate} -body {
    lassign [sizer::passive_scales $inputs [lindex [dict get $inputs corners] 1] 0] r_scale
    set cf [expr {[dict get [dict get $csa predictions] ss_hot cf_cal_x2.5_pf]*1e-12}]
    set r [expr {[dict get $point r1x8_ohm]*$r_scale + 300}]
    set kt [expr {1.380649e-23*(85 + 273.15)}]
    set tau [dict get $ss_hot tau_branch_x8_s]
    set collected [dict get $ss_hot collected_x8]
    set hand [expr {$cf/8*sqrt(2*$kt*$r*(1 - exp(-200e-9/$tau))/$tau)/$collected/1.602176634e-19}]
    near [dict get $ss_hot terms_x8 r1] $hand 1e-9
} -result 1

test chain-kt-c2 {kT/C2x8 at ss_hot: sqrt(kT/C2) Cf C2/(8 C1 collected)} -body {
    lassign [sizer::passive_scales $inputs [lindex [dict get $inputs corners] 1] 0] r_scale c_scale
    set cf [expr {[dict get [dict get $csa predictions] ss_hot cf_cal_x2.5_pf]*1e-12}]
    set c1 [expr {[dict get $point c1x8_f]*$c_scale}]
    set c2 [expr {[dict get $point c2x8_f]*$c_scale}]
    set collected [dict get $ss_hot collected_x8]
    set kt [expr {1.380649e-23*(85 + 273.15)}]
    set hand [expr {sqrt($kt/$c2)*$cf*$c2/(8*$c1*$collected)/1.602176634e-19}]
    list [near [dict get $ss_hot terms_x8 kt_c2] $hand 1e-9] [expr {$collected < 1 - exp(-[dict get $ss_hot x_x8])}]
} -result {1 1}

test chain-collected-hand {share behind one delay against the closed form of two poles, and behind two against three, both orders} -body {
    set tb 80e-9
    set t1 20e-9
    set t2 7e-9
    set t 200e-9
    set two [expr {1 - ($tb*exp(-$t/$tb) - $t1*exp(-$t/$t1))/($tb - $t1)}]
    set three [expr {1 - $tb**2*exp(-$t/$tb)/(($tb - $t1)*($tb - $t2)) - $t1**2*exp(-$t/$t1)/(($t1 - $tb)*($t1 - $t2))
        - $t2**2*exp(-$t/$t2)/(($t2 - $tb)*($t2 - $t1))}]
    # the branch's own term alone, 1 - e^(-t/tb) tb/(tb - t1), is within 1e-4 at 200 ns
    set dominant [expr {1 - exp(-$t/$tb)*$tb/($tb - $t1)}]
    puts [format "    one delay: %.6f, closed form %.6f, branch term alone %.6f" [eqn::collected $tb $t $t1] $two $dominant]
    list [near [eqn::collected $tb $t $t1] $two 1e-12] [near [eqn::collected $tb $t [list $t1 $t2]] $three 1e-12] \
        [near [eqn::collected $tb $t [list $t2 $t1]] $three 1e-12] [near $dominant $two 1e-4] \
        [near [eqn::collected $tb $t {}] [expr {1 - exp(-2.5)}] 1e-12] \
        [near [eqn::collected $tb $t [list $tb]] [expr {1 - exp(-2.5)*(1 + 2.5)}] 1e-4] \
        [near [eqn::t63 $tb {}] $tb 1e-9] [expr {[eqn::t63 $tb [list $t1]] > $tb}]
} -result {1 1 1 1 1 1 1 1}

test chain-gain8-flicker {gain8's 1/f at tt: the table's K of 15 x 10/0.5 um at 0.12 mA times ((Cin + Cfb + Cp)/Cin)^2, referred by Cf} -body {
    set table [charz::read_table [file join $root tables noise_nfet_01v8.csv]]
    set fit [eqn::device_flicker $table tt 0.5 0.5 [expr {0.12e3/$gain8_w}] $gain8_w]
    set cp [dict get [sizer::chain_devices $inputs [lindex [dict get $inputs corners] 0] $gain8] cp8]
    set ng [expr {((4e-12 + 0.5e-12 + $cp)/4e-12)**2}]
    set cf [expr {[dict get [dict get $csa predictions] tt cf_cal_x2.5_pf]*1e-12}]
    set tau [dict get $tt tau_branch_x8_s]
    set hand [expr {[eqn::enc_flicker [list [expr {[dict get $fit k_v2_hz]*$ng}] [dict get $fit slope]] \
        [expr {1/$cf}] $tau 200e-9]*(1 - exp(-200e-9/$tau))/[dict get $tt collected_x8]}]
    list [dict get $fit slope] [near [dict get $tt terms_x8 gain8_flicker] $hand 1e-9]
} -result {0.84 1}

test chain-gain8-lines {gain8's cascode line is referred by the input's gm/gds at the line's diode VGS less the cascode's VGS} -body {
    set corner [lindex [dict get $inputs corners] 0]
    set extra [sizer::gain8_noise $inputs $corner $gain8 10.9]
    set diode [sizer::device $inputs nfet_01v8 tt 4.2 0.5 [expr {10.9*1.875/15/0.42}] vgs_v]
    set cascode [sizer::device $inputs nfet_01v8 tt 1 0.5 [expr {120.0/160}] vgs_v]
    set vds [expr {$diode - $cascode}]
    # between the table's VDS of 0.2 and 0.5 V, gm/gds is interpolated
    set low [sizer::device $inputs nfet_01v8 tt 0.5 0.2 [expr {120.0/$gain8_w}] gm_gds]
    set high [sizer::device $inputs nfet_01v8 tt 0.5 0.5 [expr {120.0/$gain8_w}] gm_gds]
    set gain [expr {$low + ($vds - 0.2)/0.3*($high - $low)}]
    list [near [dict get $extra input_vds_v] $vds 1e-9] [near [dict get $extra input_gm_gds] $gain 1e-9] \
        [expr {$vds > 0.2 && $vds < 0.5}] [expr {[dict get $extra gain8_bias_v2_hz] > 0}]
} -result {1 1 1 1}

test chain-ota-flicker {the OTA's 1/f stands in nfet_01v8 at the pair's 0.9 um and side current, both devices} -body {
    set table [charz::read_table [file join $root tables noise_nfet_01v8.csv]]
    # 8 tail units of 3 x 10.9 uA/32, half a side, over 24 fingers of 5 um
    set side_ua [expr {8*3*10.9/32/2}]
    set fit [eqn::device_flicker $table tt 0.9 0.5 [expr {$side_ua/120}] 120]
    set pair [sizer::ota_flicker $inputs [lindex [dict get $inputs corners] 0] 10.9]
    list [near [lindex $pair 0] [expr {2*[dict get $fit k_v2_hz]}] 1e-9] [expr {[lindex $pair 1] == [dict get $fit slope]}]
} -result {1 1}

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
    set past [sizer::chain_point $inputs $spec $csa a 2.5 2 2 $gain8]
    dict set sizer::chain ota_peak_ua [expr {$peak*1.01}]
    set within [sizer::chain_point $inputs $spec $csa a 2.5 2 2 $gain8]
    dict set sizer::chain ota_peak_ua $saved
    list [llength [lsearch -all -glob [dict get $past fails] "the OTAs must deliver*"]] \
        [llength [lsearch -all -glob [dict get $within fails] "the OTAs must deliver*"]]
} -result {1 0}

test chain-gain8-current {a constant-gm line's current: the table's gm at 0.12 mA gives 0.12 mA back, and more gm more current} -body {
    set corner [lindex [dict get $inputs corners] 0]
    set gm [dict get $point corners tt gm8]
    list [near [sizer::gain8_current $inputs $corner $gain8 $gm] 0.12e-3 0.01] \
        [expr {[sizer::gain8_current $inputs $corner $gain8 [expr {1.2*$gm}]] > 0.13e-3}]
} -result {1 1}

test chain-gain8-current-none {a gm that no current up to 1 mA gives fails} -body {
    failure {sizer::gain8_current $inputs [lindex [dict get $inputs corners] 0] $gain8 1.0}
} -match glob -result "gain8: no current up to 1 mA gives gm*"

test chain-ota-ratio {the OTA takes whole units of ibias within its 0.04 mA} -body {
    list [sizer::ota_ratio 10.9] [sizer::ota_ratio 10] [sizer::ota_ratio 13.4] [sizer::ota_ratio 45]
} -result {3 4 2 1}

test chain-current-past {a channel current just past the row is flagged} -body {
    set total [dict get $point channel_current_ma]
    set past [sizer::chain_point $inputs [dict replace $spec idd_max_ma [expr {$total*0.99}]] \
        $csa a 2.5 2 2 $gain8]
    set within [sizer::chain_point $inputs [dict replace $spec idd_max_ma [expr {$total*1.01}]] \
        $csa a 2.5 2 2 $gain8]
    list [llength [lsearch -all -glob [dict get $past fails] "the channel draws*"]] \
        [llength [lsearch -all -glob [dict get $within fails] "the channel draws*"]]
} -result {1 0}

test chain-current-constant-gm {the constant-gm candidate draws more than the mirrored one at res low and 85 C} -body {
    set b [sizer::chain_point $inputs $spec $csa b 2.5 2 2 $gain8]
    # the mirrored gain8: 11 load units of 10.9 uA and 1.25 units of biases, iref 3 % high
    set mirrored [expr {12.25*10.9e-3*1.03}]
    list [expr {[dict get $b corners fs_hot gain8_current_ma] > $mirrored}] \
        [near [dict get $point corners fs_hot gain8_current_ma] $mirrored 1e-9]
} -result {1 1}

test chain-table-side-by-side {every candidate is in the table with its figures, terms and failures} -body {
    set table [sizer::chain_table [dict create table [dict create a $point] best $point]]
    list [dict get $table chosen] [dict exists $table a terms_x8 gain8] [dict exists $table a fails] \
        [dict exists $table a worst_corner]
} -result {a 1 1 1}

test chain-tau-short {a gain8 too weak for tau x8 is refused} -body {
    set saved [dict get $sizer::chain gain8_current_ma]
    dict set sizer::chain gain8_current_ma 0.005
    set weak [sizer::chain_point $inputs $spec $csa a 2.5 2 2 $gain8]
    dict set sizer::chain gain8_current_ma $saved
    lsearch -inline -glob [dict get $weak fails] "gain8 and the OTA alone make tau x8*"
} -match glob -result "gain8 and the OTA alone make tau x8 * ns, above 80 ns"

test chain-template-range {a C1x8 beyond what the integrator template is drawn for is refused} -body {
    set large [sizer::chain_point $inputs $spec $csa a 2.5 16 1 $gain8]
    lindex [dict get $large fails] 0
} -result "c1x8 of 16.8 pF is outside the integrator template's 0.7 to 4 pF"

test chain-bench-params {a bench's .param value is set by its whole name, and a name it lacks fails} -body {
    list [netlist::bench_params {{.param ab=1 b=2} {vb b 0 {b}}} {b 5}] \
        [failure {netlist::bench_params {{.param a=1}} {c 1}}]
} -result {{{.param ab=1 b=5} {vb b 0 {b}}} {bench has no .param c}}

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
proc run_bench {name netlist subckt bench {params {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [read_file [file join $::root netlists $netlist.spice]]
    set text [string map [list ".subckt $netlist " ".subckt $subckt " ".ends $netlist" ".ends $subckt"] $text]
    set channel [open [file join $folder cell.spice] w]
    puts -nonewline $channel $text
    close $channel
    run_case $name $folder [file join $folder cell.spice] $bench $params
}
set chain_tt [dict get $sizing chain predictions tt]
# load gain8 with the x8 branch as sized, and probe A0 at its full-scale swing
set gain8_sizes [dict get $sizing gain8 sizes]
set x8_sizes [dict get $sizing integrator_x8 sizes]
set gain [expr {[dict get $gain8_sizes cin_units]/[dict get $gain8_sizes cfb_units]}]
set x_tt [format %g [expr {round(2*[dict get $chain_tt x_x8])/2.0}]]
set cf_tt [dict get $sizing csa predictions tt cf_cal_x${x_tt}_pf]
set gain8_params [dict create gain $gain \
    cload_pf [format %.4g [expr {[dict get $x8_sizes c1_units]*[netlist::mim_pf [dict get $x8_sizes cap_w_um]]}]] \
    rload_kohm [format %.4g [expr {[dict get $x8_sizes r1_units]*[netlist::xhigh_kohm [dict get $x8_sizes r1_l_um]] + 0.3}]] \
    swing_v [format %.3g [expr {$gain*[dict get $sizer::chain x8_full_scale_pc]/$cf_tt}]]]
puts "chain tests: gain8 bench with $gain8_params"
set gain8_figures [run_bench gain8 gain8 gain8 gain8_tt.sp $gain8_params]

test chain-gain8-gm {gain8's input gm at tt within 20 % of the prediction} -body {
    predicted_or_listed [dict get $gain8_figures gm_in_ms] [dict get $chain_tt gm8_ms] sizer:gain8_gm
} -result ok

test chain-gain8-ro {gain8's closed-loop output resistance at tt within 20 % of Ro8} -body {
    predicted_or_listed [dict get $gain8_figures ro_closed_ohm] [dict get $chain_tt ro8_ohm] sizer:gain8_ro8
} -result ok

test chain-gain8-current {gain8's supply current at tt within 20 % of its load and bias units of ibias} -body {
    set units [expr {[dict get $gain8_sizes current_ratio] + $netlist::gain8_bias_units}]
    predicted_or_listed [dict get $gain8_figures idd_ma] [expr {$units*[dict get $gain8_sizes ibias_ua]*1e-3}] \
        sizer:gain8_current
} -result ok

test chain-gain8-a0 {gain8's open-loop gain at tt is 70 dB or more at rest and up its swing} -body {
    list [expr {[dict get $gain8_figures a0] >= 3162}] [expr {[dict get $gain8_figures a0_swing] >= 3162}]
} -result {1 1}

# both integrators as sized, each at its full-scale step and output swing
set full_x1_v [format %.3g [expr {[dict get $spec full_scale_pc]/$cf_tt}]]
set full_x8_v [format %.3g [expr {$gain*[dict get $sizer::chain x8_full_scale_pc]/$cf_tt}]]
set swing_v [dict get $sizer::chain output_swing_v]
set integrator_figures [dict create]
foreach {output ref_v in_v sense step_v} [list x1 0.5 1.3 1 $full_x1_v x8 1.3 0.5 -1 $full_x8_v] {
    set params [dict create ref_v $ref_v in_v $in_v sense $sense step_v $step_v \
        small_v [format %.3g [expr {$step_v/10.0}]] swing_v $swing_v]
    puts "chain tests: integrator_$output bench with $params"
    dict set integrator_figures $output [run_bench integrator_$output integrator_$output integrator \
        integrator_tt.sp $params]
}

# The bench drives the branch from a source, so the source's own resistance
# (the csa's Ct/(gm Cf) for x1, Ro8 for x8) comes off the prediction
proc source_ohm {output} {
    global sizing chain_tt
    if {$output eq "x8"} {
        return [dict get $chain_tt ro8_ohm]
    }
    set csa_tt [dict get $sizing csa predictions tt]
    set x [format %g [expr {round(2*[dict get $chain_tt x_x1])/2.0}]]
    expr {[dict get $csa_tt ct_pf]/([dict get $csa_tt gm_in_ms]*1e-3*[dict get $csa_tt cf_cal_x${x}_pf])}
}

foreach output {x1 x8} {
    set figures [dict get $integrator_figures $output]

    test chain-integrator-$output-tau "$output integrator's tau at tt within 20 % of the prediction" -body {
        set predicted [expr {[dict get $chain_tt tau_${output}_ns] - [source_ohm $output]*[dict get $figures c1_pf]*1e-3}]
        predicted_or_listed [dict get $figures tau_small_ns] $predicted sizer:integrator_${output}_tau
    } -result ok

    test chain-integrator-$output-a0 "$output integrator's OTA has 70 dB or more at rest" -body {
        expr {[dict get $figures a0] >= 3162}
    } -result 1

    test chain-integrator-$output-a0-swing "$output integrator's OTA has 70 dB or more at full swing" -body {
        met_or_listed [expr {[dict get $figures a0_high] >= 3162 && [dict get $figures high_v] >= 0.99*$swing_v}] \
            sizer:integrator_${output}_a0_swing \
            "A0 is [dict get $figures a0_high] [dict get $figures high_v] V from rest"
    } -result ok

    test chain-integrator-$output-current "$output integrator draws no more than ota_ratio times ibias" -body {
        set sizes [dict get $sizing integrator_$output sizes]
        expr {[dict get $figures idd_ma] <= [dict get $sizes ota_ratio]*[dict get $sizes ibias_ua]*1e-3}
    } -result 1

    test chain-integrator-$output-linear "$output integrator's full-step gain within 0.5 % of a tenth step's" -body {
        set drop [expr {100.0*(1.0 - [dict get $figures gain_ratio]/[dict get $figures gain_ratio_small])}]
        met_or_listed [expr {abs($drop) <= 0.5}] sizer:integrator_${output}_linear \
            [format "the full step's gain is %.2f %% below a tenth step's" $drop]
    } -result ok

    test chain-integrator-$output-gate "$output gate switch's on-resistance at tt within 20 % of the sizer's" -body {
        predicted_or_listed [dict get $figures ron_gate_ohm] [dict get $sizer::chain gate_ohm] \
            sizer:integrator_${output}_gate
    } -result ok
}

# the channel's x8 and x1 steps at tt against the time to 63 % and the
# share at the window's end
set netlists [file join $scratch cells.spice]
set channel [open $netlists w]
foreach cell {csa gain_trim cal_inj gain8 integrator_x1 integrator_x8 ped_trim_x1 ped_trim_x8 bias channel} {
    puts $channel [read_file [file join $root netlists $cell.spice]]
}
close $channel
set step [run_case x8_tau_step [file join $scratch x8_tau_step] $netlists x8_tau_step_tt.sp]

# A prediction within 5 % of the simulation and not listed, or outside and listed
proc within_or_listed {simulated predicted key} {
    set inside [near $predicted $simulated 0.05]
    set listed [expr {$key in [pending_keys]}]
    set off [format "%+.1f %%" [expr {100.0*($predicted/$simulated - 1.0)}]]
    puts "    $key: predicted $predicted against simulated $simulated ($off)"
    if {$inside != $listed} {
        return ok
    }
    if {$inside} {
        return "$key is met ($off) but still listed in signoff/pending"
    }
    return "the prediction is $off off and $key is not listed in signoff/pending"
}

foreach output {x8 x1} {
    test chain-step-$output-t63 "$output output's time to 63 % at tt within 5 % of the transient" -body {
        within_or_listed [dict get $step ${output}_t63_ns] [dict get $chain_tt t63_${output}_ns] sizer:${output}_t63
    } -result ok

    test chain-step-$output-collected "$output output's share at 200 ns at tt within 5 % of the transient" -body {
        within_or_listed [dict get $step ${output}_share_200ns] [dict get $chain_tt collected_$output] \
            sizer:${output}_collected
    } -result ok
}

cleanupTests

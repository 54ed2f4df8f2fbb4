# Cell noise against the sizer's terms
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
set scratch [file join $root build tests cell_noise]
lappend auto_path [file join $root lib]
package require eqn
package require netlist

file delete -force $scratch
file mkdir $scratch

# the sizer's x8 terms at tt, with the branch's RC, the share it collects by
# the window's end and the calibrated Cf they take; the window is the default
# spec's
set sizing [read_file [file join $root sizing channel.tcl]]
regsub -all -line {^\s*#.*$} $sizing {} sizing
set chain_tt [dict get $sizing chain predictions tt]
set terms [dict get $chain_tt terms_x8]
set window_s 200e-9
set tau_s [expr {[dict get $chain_tt tau_branch_x8_ns]*1e-9}]
set share_scale [expr {(1.0 - exp(-$window_s/$tau_s))/[dict get $chain_tt collected_x8]}]
set x_tt [format %g [expr {round(2*[dict get $chain_tt x_x8])/2.0}]]
set csa_tt [dict get $sizing csa predictions tt]
set cf_pf [dict get $csa_tt cf_cal_x${x_tt}_pf]
set gain8_sizes [dict get $sizing gain8 sizes]
set gain [expr {[dict get $gain8_sizes cin_units]/[dict get $gain8_sizes cfb_units]}]
puts [format "cell_noise tests: tau x8 %.1f ns, Cf %.3f pF, gain8 x%d, window %.0f ns" \
    [expr {$tau_s*1e9}] $cf_pf $gain [expr {$window_s*1e9}]]

# ENC of a density that a bench wrote at a branch input, weighted by the
# window and the branch's RC and referred by Cf over the gain ahead and the
# share collected, as the sizer's terms are
proc branch_enc {folder group cf_pf gain} {
    set rows [eqn::read_density [file join $folder $group]]
    expr {[dict get [eqn::enc_density $rows [expr {$::tau_s/1e-12}] 1e-12 1e-12 $::window_s \
        [expr {$cf_pf*1e-12}] $gain] enc_e]*$::share_scale}
}

# Print each sizer term beside the bench's devices and return the bench's
# whole ENC. A row names its terms and its groups; the group rest is what the
# whole cell has beyond every group named.
proc compare_cell {name folder rows cf_pf gain} {
    set total [branch_enc $folder total $cf_pf $gain]
    set named 0.0
    foreach row $rows {
        foreach group [lindex $row 2] {
            if {$group ne "rest"} {
                set named [expr {$named + [branch_enc $folder $group $cf_pf $gain]**2}]
            }
        }
    }
    puts [format "    %-16s %-40s %8s %8s" $name "sizer terms" sizer .noise]
    foreach row $rows {
        lassign $row label names groups
        set model [eqn::quadrature {*}[lmap term $names {dict get $::terms $term}]]
        set bench 0.0
        foreach group $groups {
            if {$group eq "rest"} {
                set bench [expr {$bench + max(0.0, $total**2 - $named)}]
            } else {
                set bench [expr {$bench + [branch_enc $folder $group $cf_pf $gain]**2}]
            }
        }
        puts [format "    %-16s %-40s %8.0f %8.0f" $label [join $names " "] $model [expr {sqrt($bench)}]]
    }
    return $total
}

# Run a bench of tests/cases on a committed netlist at tt, the kit's
# resistors noisy
proc run_cell {name bench params} {
    set folder [file join $::scratch $name]
    set figures [run_case $name $folder [file join $::root netlists $name.spice] $bench $params 1]
    list $folder $figures
}

test cell-noise-csa {the csa's .noise at tt, weighted as the sizer weights it, within 20 % of its input, sink and load terms with their 1/f} -body {
    set cbank [format %.4g [expr {$cf_pf - [dict get $csa_tt cf_pf]}]]
    set cinj [dict get $sizing trims injection cinj_pf]
    lassign [run_cell csa csa_noise_tt.sp [dict create cbank_pf $cbank cinj_pf $cinj]] folder figures
    set cf_eff [dict get $figures cf_eff_pf]
    puts [format "    csa: Cf %.3f pF in the bench against %.3f pF, input gm %.3f mS against %.3f mS" \
        $cf_eff $cf_pf [dict get $figures gm_in_ms] [dict get $csa_tt gm_in_ms]]
    set rows {
        {input {input} {input_channel}}
        {input_1/f {input_flicker} {input_flicker}}
        {sink {sink} {sink_channel rest}}
        {sink_1/f {sink_flicker} {sink_flicker}}
        {load {load} {load_channel}}
        {load_1/f {load_flicker} {load_flicker}}
    }
    set simulated [compare_cell csa $folder $rows $cf_eff 1]
    set predicted [eqn::quadrature {*}[lmap term {input sink load input_flicker sink_flicker load_flicker} {
        dict get $terms $term}]]
    predicted_or_listed $simulated $predicted sizer:csa_cell_noise
} -result ok

test cell-noise-gain8 {gain8's op (input gm, gm/gds and VDS) and .noise at tt, referred to its input and weighted as the sizer weights it, each within 20 % of the sizer} -body {
    set x8_sizes [dict get $sizing integrator_x8 sizes]
    set params [dict create \
        cload_pf [format %.4g [expr {[dict get $x8_sizes c1_units]*[netlist::mim_pf [dict get $x8_sizes cap_w_um]]}]] \
        rload_kohm [format %.4g [expr {[dict get $x8_sizes r1_units]*[netlist::xhigh_kohm [dict get $x8_sizes r1_l_um]] + 0.3}]]]
    lassign [run_cell gain8 gain8_noise_tt.sp $params] folder figures
    puts [format "    gain8: input gm %.3f mS against %.3f mS, gm/gds %.1f against %.1f, VDS %.3f V against %.3f V, gain %.2f" \
        [dict get $figures gm_in_ms] [dict get $chain_tt gm8_ms] [dict get $figures gm_gds_in] \
        [dict get $chain_tt gain8_gm_gds] [dict get $figures fold_v] [dict get $chain_tt gain8_input_vds_v] \
        [dict get $figures gain_100khz]]
    set rows {
        {white {gain8} {input_channel load_channel}}
        {input_1/f {gain8_flicker} {input_flicker}}
        {load_1/f {gain8_load_flicker} {load_flicker}}
        {cascodes {gain8_cascode} {cascode_channel}}
        {cascodes_1/f {gain8_cascode_flicker} {cascode_flicker}}
        {lines {gain8_bias} {bias_channel}}
        {lines_1/f {gain8_bias_flicker} {bias_flicker}}
        {the_rest {} {rest}}
    }
    set simulated [compare_cell gain8 $folder $rows $cf_pf 1]
    set predicted [eqn::quadrature {*}[lmap term {gain8 gain8_flicker gain8_load_flicker gain8_cascode
        gain8_cascode_flicker gain8_bias gain8_bias_flicker} {dict get $terms $term}]]
    list [predicted_or_listed [dict get $figures gm_in_ms] [dict get $chain_tt gm8_ms] sizer:gain8_op_gm] \
        [predicted_or_listed [dict get $figures gm_gds_in] [dict get $chain_tt gain8_gm_gds] sizer:gain8_op_gain] \
        [predicted_or_listed [dict get $figures fold_v] [dict get $chain_tt gain8_input_vds_v] sizer:gain8_op_vds] \
        [predicted_or_listed $simulated $predicted sizer:gain8_cell_noise]
} -result {ok ok ok ok}

test cell-noise-integrator-x8 {the x8 integrator's .noise at tt, referred to its input and weighted as the sizer weights it, within 20 % of its R1 and OTA terms} -body {
    lassign [run_cell integrator_x8 integrator_noise_tt.sp {}] folder figures
    puts [format "    integrator_x8: input gm %.4f mS against %.4f mS" [dict get $figures gm_ota_ms] \
        [dict get $chain_tt gm_ota_ms]]
    set rows {
        {r1 {r1} {r1 gate}}
        {ota {ota} {pair_channel rest}}
        {ota_1/f {ota_flicker} {pair_flicker}}
    }
    set simulated [compare_cell integrator_x8 $folder $rows $cf_pf $gain]
    set predicted [eqn::quadrature {*}[lmap term {r1 ota ota_flicker} {dict get $terms $term}]]
    predicted_or_listed $simulated $predicted sizer:integrator_x8_cell_noise
} -result ok

cleanupTests

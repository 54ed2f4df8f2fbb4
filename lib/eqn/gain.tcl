# Gain, x8/x1 gap and trim step

namespace eval eqn {
    variable gain_defaults {
        gain 1 cp_f 0 a0_integrator Inf a0_gain8 Inf noise_gain8 1
        cd_f 0 g0_csa Inf rise_s 0 delays_s {}
    }
    variable gain_needed {cf_f c1_f c2_f tau_s window_s}
}

# Gain of one output in V/pC, (1/Cf) G (C1/C2)(1 - e^-x) (thesis eq. 2.8
# and 2.9), with each loss as a factor: finite gain of gain8 (noise gain over
# A0) and of the integrator (1 + (C1 + Cp)/C2 over A0), the csa's own deficit
# Cd/(G0 Cf) and its rise time. With delays in series with the branch's RC,
# the share collected by the window's end stands for 1 - e^-x.
proc eqn::gain {parameters} {
    variable gain_defaults
    variable gain_needed
    foreach key [dict keys $parameters] {
        if {![dict exists $gain_defaults $key] && $key ni $gain_needed} {
            error "gain: unknown parameter $key"
        }
    }
    foreach key $gain_needed {
        if {![dict exists $parameters $key]} {
            error "gain: missing parameter $key"
        }
    }
    set values [dict merge $gain_defaults $parameters]
    dict with values {}
    positive gain Cf $cf_f C1 $c1_f C2 $c2_f G $gain "noise gain of gain8" $noise_gain8
    foreach {name value} [list "A0 of the integrator" $a0_integrator "A0 of gain8" $a0_gain8 \
            "G0 of the csa" $g0_csa] {
        if {$value ne "Inf"} {
            positive gain $name $value
        }
    }
    nonnegative gain Cp $cp_f Cd $cd_f

    if {[llength $delays_s] > 0} {
        set settled [collected $tau_s $window_s $delays_s]
    } else {
        set settled [expr {1.0 - exp(-[window_ratio $tau_s $window_s])}]
    }
    set ideal [expr {$gain*$c1_f/$c2_f*$settled/$cf_f}]
    set gain8_factor [expr {1.0/(1.0 + $noise_gain8/double($a0_gain8))}]
    set integrator_factor [expr {1.0/(1.0 + (1.0 + ($c1_f + $cp_f)/$c2_f)/double($a0_integrator))}]
    set csa_factor [expr {1.0/(1.0 + $cd_f/($g0_csa*$cf_f))}]
    set rise_factor [expr {1.0 - [rise_loss $rise_s $tau_s $window_s]}]
    set total [expr {$ideal*$gain8_factor*$integrator_factor*$csa_factor*$rise_factor}]
    dict create gain_v_per_pc [expr {$total*1e-12}] ideal_v_per_pc [expr {$ideal*1e-12}] \
        gain8_factor $gain8_factor integrator_factor $integrator_factor \
        csa_factor $csa_factor rise_factor $rise_factor
}

# Gap of x8 against x1, gain_x8/(G gain_x1) - 1, each a parameter dict of eqn::gain
proc eqn::gap {x1 x8} {
    set nominal [expr {[dict exists $x8 gain] ? [dict get $x8 gain] : 1}]
    set low [dict get [gain $x1] gain_v_per_pc]
    set high [dict get [gain $x8] gain_v_per_pc]
    expr {$high/($nominal*$low) - 1.0}
}

# Least and greatest gap over corners, a dict of corner and gap; the worst is
# the corner farthest from zero
proc eqn::gap_spread {gaps} {
    package require charz
    lassign [charz::extremes $gaps] least greatest
    set worst $least
    if {abs([dict get $gaps $greatest]) > abs([dict get $gaps $least])} {
        set worst $greatest
    }
    dict create least $least greatest $greatest worst $worst \
        spread [expr {[dict get $gaps $greatest] - [dict get $gaps $least]}]
}

# Step of the trim bank: gain goes as 1/Cf, so one unit changes it by Cu/Cf_total
proc eqn::bank_step {cu_f cf_total_f} {
    positive bank_step Cu $cu_f "Cf total" $cf_total_f
    expr {double($cu_f)/$cf_total_f}
}

# Largest step of the bank over the totals it reaches, a dict of name and
# Cf_total: the step at the least total
proc eqn::bank_largest_step {cu_f totals} {
    package require charz
    lassign [charz::extremes $totals] least
    dict create name $least step [bank_step $cu_f [dict get $totals $least]]
}

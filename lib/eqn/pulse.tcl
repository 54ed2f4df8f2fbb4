# Ballistic deficit, slewing and settling

namespace eval eqn {}

# Signal left on Cd by a finite open-loop gain, Cd/(G0 Cf) (course notes,
# non-ideal charge preamplifier)
proc eqn::deficit_gain {cd_f cf_f g0} {
    positive deficit_gain Cd $cd_f Cf $cf_f G0 $g0
    expr {$cd_f/($g0*$cf_f)}
}

# Signal left on the input by a resistive branch on the csa output that still
# draws current at the window's end, Ct e^(-dt/tau)/(Cf gm R1)
proc eqn::deficit_branch {ct_f cf_f gm_siemens r1_ohm tau_s window_s} {
    positive deficit_branch Ct $ct_f Cf $cf_f gm $gm_siemens R1 $r1_ohm
    expr {$ct_f*exp(-[window_ratio $tau_s $window_s])/($cf_f*$gm_siemens*$r1_ohm)}
}

# Whole deficit: the gain term plus one term for each branch, a dict of name
# and {R1 tau}. Returns the sum, the terms and the branch that takes most.
proc eqn::deficit {cd_f ct_f cf_f g0 gm_siemens window_s branches} {
    set terms [dict create gain [deficit_gain $cd_f $cf_f $g0]]
    set worst ""
    dict for {name branch} $branches {
        if {[llength $branch] != 2} {
            error "deficit: branch $name must be {R1 tau}, not '$branch'"
        }
        lassign $branch r1_ohm tau_s
        set term [deficit_branch $ct_f $cf_f $gm_siemens $r1_ohm $tau_s $window_s]
        if {$worst eq "" || $term > [dict get $terms $worst]} {
            set worst $name
        }
        dict set terms $name $term
    }
    set total [tcl::mathop::+ {*}[dict values $terms]]
    dict create deficit $total terms $terms worst_branch $worst
}

# Closed-loop output resistance of the csa, Ct/(gm Cf)
proc eqn::rout_csa {ct_f gm_siemens cf_f} {
    positive rout_csa Ct $ct_f gm $gm_siemens Cf $cf_f
    expr {$ct_f/($gm_siemens*$cf_f)}
}

# A branch's tau lengthened by the resistance of the output that drives it
proc eqn::tau_lengthened {r1_ohm c1_f source_ohm} {
    positive tau_lengthened R1 $r1_ohm C1 $c1_f
    nonnegative tau_lengthened "source resistance" $source_ohm
    expr {($r1_ohm + $source_ohm)*$c1_f}
}

# Time a slewing csa takes to deliver a charge, (Q + CL dV)/I
proc eqn::slew_time {charge_c load_f step_v current_a} {
    positive slew_time Q $charge_c I $current_a
    nonnegative slew_time CL $load_f dV $step_v
    expr {($charge_c + $load_f*$step_v)/double($current_a)}
}

# Share of the signal a gated integrator loses when the csa output arrives as
# a ramp of the slew time instead of a step; zero at small charge, so it is
# an INL term: 1 - (1 - e^-x (tau/ts)(e^(ts/tau) - 1))/(1 - e^-x)
proc eqn::slew_loss {slew_s tau_s window_s} {
    nonnegative slew_loss "slew time" $slew_s
    set x [window_ratio $tau_s $window_s]
    if {$slew_s > $window_s} {
        error "slew_loss: the slew time $slew_s s is longer than the window $window_s s"
    }
    if {$slew_s == 0} {
        return 0.0
    }
    set ratio [expr {$slew_s/$tau_s}]
    set held [expr {1.0 - exp(-$x)*(exp($ratio) - 1.0)/$ratio}]
    expr {1.0 - $held/(1.0 - exp(-$x))}
}

# Least open-loop gain, G0 > 100 Cd/Cf (course notes)
proc eqn::g0_least {cd_f cf_f} {
    positive g0_least Cd $cd_f Cf $cf_f
    expr {100.0*$cd_f/$cf_f}
}

# Least gain-bandwidth product, GBP > 10 w0 Cd/Cf with w0 = 1/tau (course notes)
proc eqn::gbp_least {cd_f cf_f tau_s} {
    positive gbp_least Cd $cd_f Cf $cf_f tau $tau_s
    expr {10.0*$cd_f/($cf_f*$tau_s)}
}

# Rise time constant of the csa, Cd/(GBP Cf) (course notes)
proc eqn::rise_tau {cd_f cf_f gbp_rad_s} {
    positive rise_tau Cd $cd_f Cf $cf_f GBP $gbp_rad_s
    expr {$cd_f/($gbp_rad_s*$cf_f)}
}

# Share of the gain lost when the csa output rises with rise_tau into a
# branch of tau, against a step: two poles at the window's end
proc eqn::rise_loss {rise_s tau_s window_s} {
    nonnegative rise_loss "rise time constant" $rise_s
    set x [window_ratio $tau_s $window_s]
    if {$rise_s == 0} {
        return 0.0
    }
    if {abs($rise_s - $tau_s) < 1e-9*$tau_s} {
        set rise_s [expr {$tau_s*(1.0 - 1e-6)}]
    }
    set held [expr {1.0 - ($tau_s*exp(-$x) - $rise_s*exp(-$window_s/$rise_s))/($tau_s - $rise_s)}]
    expr {1.0 - $held/(1.0 - exp(-$x))}
}

# Peak current an integrator's OTA delivers for a step V at its branch input,
# C1 V/tau (1 + CL/C2)
proc eqn::peak_current {c1_f step_v tau_s load_f c2_f} {
    positive peak_current C1 $c1_f step $step_v tau $tau_s C2 $c2_f
    nonnegative peak_current CL $load_f
    expr {$c1_f*$step_v/$tau_s*(1.0 + $load_f/$c2_f)}
}

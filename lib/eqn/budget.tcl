# ENC budget of the channel

namespace eval eqn {
    # keys of a budget point, all in SI units but the temperature
    variable point_keys {
        temp_c window_s leakage_a
        cd_f cgs_f cf_f cbank_f gm_in_siemens
        sink_rs_ohm gm_sink_siemens gm_load_siemens
        gain8 gm8_siemens gain8_excess cin8_f cfb8_f cp8_f
        r1x1_ohm c1x1_f c2x1_f r1x8_ohm c1x8_f c2x8_f gate_ohm
        gm_ota_x1_siemens gm_ota_x8_siemens ota_excess
        ota_x1_ohm ota_x8_ohm hold_x1_f hold_x8_f hold_excess
        dac_x1_ohm dac_x8_ohm dac_x1_f dac_x8_f reset_lead_s
    }
    variable nonnegative_keys {
        leakage_a cbank_f cp8_f gain8_excess r1x1_ohm r1x8_ohm gate_ohm ota_excess
        ota_x1_ohm ota_x8_ohm hold_excess dac_x1_ohm dac_x8_ohm
    }

    # keys a point may leave out: 1/f of each device, pairs of K (V^2/Hz at
    # 1 Hz) and slope at its stage's input gate with its share applied (the
    # csa's input, gain8's input or one OTA's input), and the white noise of
    # gain8's cascodes and of their bias lines at gain8's input gate
    variable flicker_keys {
        flicker_input flicker_sink flicker_load
        flicker_gain8 flicker_gain8_load flicker_gain8_cascode flicker_gain8_bias
        flicker_ota_x1 flicker_ota_x8
    }
    variable optional_white_keys {gain8_cascode_v2_hz gain8_bias_v2_hz}

    # a point may carry its branches' parts as simulated, under delayed: the
    # csa's GBP, each gate switch and each OTA's share. With them each branch
    # has the delays in series with its RC, and its terms are referred to the
    # share it collects.
    variable delayed_keys {csa_gbp_rad_s gate_x1_ohm gate_x8_ohm ota_x1_ohm ota_x8_ohm}

    # Fitted to transient and .ac runs of the present sizes at the five
    # corners (tests/cases/x8_tau_step_tt.sp, x8_tau_parts_tt.sp), not
    # derived: the csa's closed-loop rise over Ct/(Cf GBP), the OTA's share
    # over Cc/(C2 gm1), and the capacitance at gain8's and at each OTA's
    # output. The tables hold no junction or drain capacitance.
    variable csa_rise_factor 1.2
    variable ota_share_factor 1.15
    variable gain8_output_f 0.75e-12
    variable ota_output_f 0.26e-12
}

# ENC of a white density at a branch input (V^2/Hz), through the gated
# window: charge_gain is the volts at the branch input per coulomb at the
# channel's input (G/Cf)
proc eqn::enc_white {density_v2_hz charge_gain_v_c tau_s window_s} {
    nonnegative enc_white density $density_v2_hz
    positive enc_white "charge gain" $charge_gain_v_c
    set settled [expr {1.0 - exp(-[window_ratio $tau_s $window_s])}]
    electrons [expr {sqrt($density_v2_hz*$settled/(2.0*$tau_s))/($charge_gain_v_c*$settled)}]
}

# Parallel noise at the input through the gated window
proc eqn::enc_parallel {in2_a2_hz tau_s window_s} {
    nonnegative enc_parallel in^2 $in2_a2_hz
    set settled [expr {1.0 - exp(-[window_ratio $tau_s $window_s])}]
    electrons [expr {sqrt($in2_a2_hz*($window_s - $tau_s*$settled)/2.0)/$settled}]
}

# Share of the input device's en^2 added by a degenerated folding sink,
# referred through the input's gm: 3/2 (gamma gm_s + Rs gm_s^2)/(gm_in (1 + gm_s Rs)^2),
# which tends to 3/(2 Rs gm_in) far into degeneration
proc eqn::sink_share {gm_in_siemens gm_sink_siemens rs_ohm} {
    variable gamma
    positive sink_share "gm of the input" $gm_in_siemens "gm of the sink" $gm_sink_siemens
    nonnegative sink_share Rs $rs_ohm
    set loop [expr {1.0 + $gm_sink_siemens*$rs_ohm}]
    expr {($gamma*$gm_sink_siemens + $rs_ohm*$gm_sink_siemens**2)/($gamma*$gm_in_siemens*$loop**2)}
}

# Share of the input device's en^2 added by a current-source load
proc eqn::load_share {gm_in_siemens gm_load_siemens} {
    positive load_share "gm of the input" $gm_in_siemens
    nonnegative load_share "gm of the load" $gm_load_siemens
    expr {double($gm_load_siemens)/$gm_in_siemens}
}

# Noise gain of a capacitive amplifier, (Cin + Cfb + Cp)/Cfb
proc eqn::noise_gain {cin_f cfb_f cp_f} {
    positive noise_gain Cin $cin_f Cfb $cfb_f
    nonnegative noise_gain Cp $cp_f
    expr {($cin_f + $cfb_f + $cp_f)/double($cfb_f)}
}

# Closed-loop output resistance of a single-stage amplifier, noise gain over gm
proc eqn::ro_closed_loop {gm_siemens noise_gain} {
    positive ro_closed_loop gm $gm_siemens "noise gain" $noise_gain
    expr {$noise_gain/double($gm_siemens)}
}

# The OTA's share of an integrator branch's resistance: (1 + CL/C2)/gm for a
# single stage
proc eqn::ota_single {gm_siemens load_f c2_f} {
    positive ota_single gm $gm_siemens C2 $c2_f
    nonnegative ota_single CL $load_f
    expr {(1.0 + $load_f/$c2_f)/$gm_siemens}
}

# The same for a Miller two-stage OTA whose output stage drives the load:
# Cc/(C2 gm1) + CL/(C2 gm2)
proc eqn::ota_miller {gm1_siemens gm2_siemens cc_f c2_f load_f} {
    positive ota_miller gm1 $gm1_siemens gm2 $gm2_siemens Cc $cc_f C2 $c2_f
    nonnegative ota_miller CL $load_f
    expr {$cc_f/($c2_f*$gm1_siemens) + $load_f/($c2_f*$gm2_siemens)}
}

# The OTA's share of a branch as simulated: factor Cc/(C2 gm1). The load
# adds nothing to the real part of the input impedance.
proc eqn::ota_miller_share {gm1_siemens cc_f c2_f factor} {
    positive ota_miller_share gm1 $gm1_siemens Cc $cc_f C2 $c2_f factor $factor
    expr {$factor*$cc_f/($c2_f*$gm1_siemens)}
}

# Closed-loop rise of the csa, factor Ct/(Cf GBP)
proc eqn::csa_rise {ct_f cf_f gbp_rad_s factor} {
    positive csa_rise Ct $ct_f Cf $cf_f GBP $gbp_rad_s factor $factor
    expr {$factor*$ct_f/($cf_f*$gbp_rad_s)}
}

# Step response at t of a branch tau behind delays, each a real pole:
# 1 - sum over every pole k of tau_k^(n-1) e^(-t/tau_k)/prod (tau_k - tau_j).
# At the window's end the branch's own term, 1 - e^(-t/tau) prod
# tau/(tau - tau_i), is nearly all of it. Equal poles are moved apart by a
# few parts in 10^5, where the sum is still exact to about 10^-9.
proc eqn::collected {tau_s t_s delays} {
    positive collected tau $tau_s
    nonnegative collected t $t_s
    set poles [list [expr {double($tau_s)}]]
    foreach delay $delays {
        nonnegative collected delay $delay
        if {$delay == 0} {
            continue
        }
        set pole [expr {double($delay)}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $poles {
                if {abs($other - $pole) < 1e-5*$other} {
                    set pole [expr {$other*(1.0 + 3e-5)}]
                    set moved 1
                }
            }
        }
        lappend poles $pole
    }
    set order [expr {[llength $poles] - 1}]
    set left 0.0
    foreach pole $poles {
        set term [expr {$pole**$order*exp(-$t_s/$pole)}]
        foreach other $poles {
            if {$other != $pole} {
                set term [expr {$term/($pole - $other)}]
            }
        }
        set left [expr {$left + $term}]
    }
    expr {1.0 - $left}
}

# Time a branch behind delays takes to 1 - 1/e of its step, by bisection
proc eqn::t63 {tau_s delays} {
    set target [expr {1.0 - exp(-1.0)}]
    set low 0.0
    set high [expr {4.0*($tau_s + [tcl::mathop::+ 0.0 {*}$delays])}]
    foreach step [lrepeat 60 {}] {
        set middle [expr {($low + $high)/2.0}]
        if {[collected $tau_s $middle $delays] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high)/2.0}
}

# Time constant of an integrator branch: R1, the gate switch, the source's
# output resistance and the OTA's share, all in series with C1
proc eqn::tau_branch {r1_ohm c1_f gate_ohm source_ohm ota_ohm} {
    nonnegative tau_branch R1 $r1_ohm "gate switch" $gate_ohm "source resistance" $source_ohm \
        "OTA resistance" $ota_ohm
    positive tau_branch C1 $c1_f
    expr {($r1_ohm + $gate_ohm + $source_ohm + $ota_ohm)*$c1_f}
}

# Thermal noise of the resistance in an integrator branch. With all of tau
# in R1 (R C1 = tau) it is (Cf/G q) sqrt(2kT/(C1 (1 - e^-x))).
proc eqn::enc_resistor {temp_c r_ohm tau_s window_s cf_f gain} {
    nonnegative enc_resistor R $r_ohm
    positive enc_resistor Cf $cf_f gain $gain
    enc_white [expr {4.0*[kt $temp_c]*$r_ohm}] [expr {$gain/$cf_f}] $tau_s $window_s
}

# Reset of C2 at rst_int: sqrt(kT/C2) at the output, referred by
# Cf C2/(G C1 (1 - e^-x))
proc eqn::enc_kt_c2 {temp_c c2_f c1_f cf_f gain tau_s window_s} {
    positive enc_kt_c2 C2 $c2_f C1 $c1_f Cf $cf_f gain $gain
    set settled [expr {1.0 - exp(-[window_ratio $tau_s $window_s])}]
    electrons [expr {sqrt([kt $temp_c]/$c2_f)*$cf_f*$c2_f/($gain*$c1_f*$settled)}]
}

# Noise of an OTA at its output in the hold, (2/3) kT (1 + excess)/C, sampled
# by the converter and referred like kT/C2. C sets the held loop's bandwidth:
# CL for a single stage, the feedback factor times Cc for a Miller OTA.
proc eqn::enc_hold {temp_c hold_f excess c2_f c1_f cf_f gain tau_s window_s} {
    variable gamma
    positive enc_hold "hold capacitance" $hold_f C2 $c2_f C1 $c1_f Cf $cf_f gain $gain
    nonnegative enc_hold excess $excess
    set settled [expr {1.0 - exp(-[window_ratio $tau_s $window_s])}]
    set output_v [expr {sqrt($gamma*[kt $temp_c]*(1.0 + $excess)/$hold_f)}]
    electrons [expr {$output_v*$cf_f*$c2_f/($gain*$c1_f*$settled)}]
}

# A pedestal DAC's resistance R filtered by C at the OTA's reference: the
# window passes (C1/C2) of its change, 2kT/C (1 - e^-(window/RC)), and the
# held output sits on the reference itself, kT/C; both are referred like
# kT/C2
proc eqn::enc_reference {temp_c r_ohm filter_f c2_f c1_f cf_f gain tau_s window_s} {
    nonnegative enc_reference R $r_ohm
    positive enc_reference "filter capacitance" $filter_f C2 $c2_f C1 $c1_f Cf $cf_f gain $gain
    set settled [expr {1.0 - exp(-[window_ratio $tau_s $window_s])}]
    set kt_c [expr {[kt $temp_c]/$filter_f}]
    set change [expr {$r_ohm > 0 ? 1.0 - exp(-$window_s/($r_ohm*$filter_f)) : 1.0}]
    set output_v [expr {sqrt($kt_c*(1.0 + 2.0*($c1_f/$c2_f)**2*$change))}]
    electrons [expr {$output_v*$cf_f*$c2_f/($gain*$c1_f*$settled)}]
}

# A reset step at a branch input, released lead before the window opens: the
# branch drains it with tau, and what is left enters the window
proc eqn::enc_reset_step {step_v charge_gain_v_c lead_s tau_s} {
    nonnegative enc_reset_step step $step_v lead $lead_s
    positive enc_reset_step "charge gain" $charge_gain_v_c tau $tau_s
    electrons [expr {$step_v*exp(-$lead_s/$tau_s)/$charge_gain_v_c}]
}

proc eqn::check_point {point} {
    variable point_keys
    variable nonnegative_keys
    variable flicker_keys
    variable optional_white_keys
    variable delayed_keys
    foreach key [dict keys $point] {
        if {$key in $flicker_keys} {
            set pairs [dict get $point $key]
            if {[catch {llength $pairs} count] || $count == 0 || $count % 2} {
                error "budget point: $key must be pairs of K and slope, not '$pairs'"
            }
            foreach {k slope} $pairs {
                nonnegative "budget point" "K of $key" $k
                positive "budget point" "slope of $key" $slope
            }
        } elseif {$key in $optional_white_keys} {
            nonnegative "budget point" $key [dict get $point $key]
        } elseif {$key eq "delayed"} {
            set parts [dict get $point delayed]
            if {[catch {dict size $parts}]} {
                error "budget point: delayed must be a dict of parts, not '$parts'"
            }
            foreach part $delayed_keys {
                if {![dict exists $parts $part]} {
                    error "budget point: delayed has no $part"
                }
                positive "budget point" "delayed $part" [dict get $parts $part]
            }
            foreach part [dict keys $parts] {
                if {$part ni $delayed_keys} {
                    error "budget point: unknown part $part under delayed"
                }
            }
        } elseif {$key ni $point_keys} {
            error "budget point: unknown key $key"
        }
    }
    foreach key $point_keys {
        if {![dict exists $point $key]} {
            error "budget point: missing key $key"
        }
        if {$key eq "temp_c"} {
            kelvin [dict get $point $key]
        } elseif {$key in $nonnegative_keys} {
            nonnegative "budget point" $key [dict get $point $key]
        } else {
            positive "budget point" $key [dict get $point $key]
        }
    }
}

# Each branch's RC with its parts as simulated and the delays in series with
# it: the csa's rise on both, gain8's output on x8, and each OTA's output
proc eqn::branch_delays {parts ct_f cf_f rout_csa_ohm ro8_ohm r1x1_ohm c1x1_f c2x1_f r1x8_ohm c1x8_f c2x8_f} {
    variable csa_rise_factor
    variable gain8_output_f
    variable ota_output_f
    set rise [csa_rise $ct_f $cf_f [dict get $parts csa_gbp_rad_s] $csa_rise_factor]
    set ota_x1 [dict get $parts ota_x1_ohm]
    set ota_x8 [dict get $parts ota_x8_ohm]
    dict create \
        x1 [list [tau_branch $r1x1_ohm $c1x1_f [dict get $parts gate_x1_ohm] $rout_csa_ohm $ota_x1] \
            [list $rise [expr {$ota_x1*($c2x1_f + $ota_output_f)}]]] \
        x8 [list [tau_branch $r1x8_ohm $c1x8_f [dict get $parts gate_x8_ohm] $ro8_ohm $ota_x8] \
            [list $rise [expr {$ro8_ohm*$gain8_output_f}] [expr {$ota_x8*($c2x8_f + $ota_output_f)}]]]
}

# Every term of the ENC budget of both outputs at one point, in electrons,
# with the time constants and capacitances that they use. tau_x1_s and
# tau_x8_s are the RC of the parts the point gives; with delayed parts the
# terms take each branch's own RC and delays instead.
proc eqn::budget {point} {
    variable flicker_keys
    variable optional_white_keys
    check_point $point
    foreach key [concat $flicker_keys $optional_white_keys] {
        set $key ""
    }
    set delayed ""
    dict with point {}
    set kt [kt $temp_c]

    # input node and the branches' time constants
    set ct_f [expr {$cd_f + $cgs_f + $cf_f + $cbank_f}]
    set rout_csa_ohm [expr {$ct_f/($gm_in_siemens*$cf_f)}]
    set noise_gain8 [noise_gain $cin8_f $cfb8_f $cp8_f]
    set ro8_ohm [ro_closed_loop $gm8_siemens $noise_gain8]
    set tau_x1_s [tau_branch $r1x1_ohm $c1x1_f $gate_ohm $rout_csa_ohm $ota_x1_ohm]
    set tau_x8_s [tau_branch $r1x8_ohm $c1x8_f $gate_ohm $ro8_ohm $ota_x8_ohm]
    set branches [dict create x1 [list $tau_x1_s {}] x8 [list $tau_x8_s {}]]
    if {$delayed ne ""} {
        set branches [branch_delays $delayed $ct_f $cf_f $rout_csa_ohm $ro8_ohm \
            $r1x1_ohm $c1x1_f $c2x1_f $r1x8_ohm $c1x8_f $c2x8_f]
    }

    # input stage densities at the csa output
    set en2_in [en2_thermal $gm_in_siemens $temp_c]
    set referred [expr {($ct_f/$cf_f)**2}]
    set sink [sink_share $gm_in_siemens $gm_sink_siemens $sink_rs_ohm]
    set load [load_share $gm_in_siemens $gm_load_siemens]
    set in2 [in2_shot $leakage_a]
    set gain8_referred [expr {(($cin8_f + $cfb8_f + $cp8_f)/$cin8_f)**2}]
    set gain8_density [expr {[en2_thermal $gm8_siemens $temp_c]*(1.0 + $gain8_excess)*$gain8_referred}]
    set csa_step_v [expr {sqrt($kt/$cf_f)}]

    foreach output {x1 x8} {
        lassign [dict get $branches $output] tau delays
        set settled [expr {1.0 - exp(-[window_ratio $tau $window_s])}]
        set collected [collected $tau $window_s $delays]
        set gain [expr {$output eq "x8" ? $gain8 : 1.0}]
        set charge_gain [expr {$gain/$cf_f}]
        set c1 [set c1${output}_f]
        set c2 [set c2${output}_f]
        set ota2 [en2_thermal [set gm_ota_${output}_siemens] $temp_c]
        set terms [dict create \
            input [enc_white [expr {$en2_in*$referred}] [expr {1.0/$cf_f}] $tau $window_s] \
            sink [enc_white [expr {$en2_in*$sink*$referred}] [expr {1.0/$cf_f}] $tau $window_s] \
            load [enc_white [expr {$en2_in*$load*$referred}] [expr {1.0/$cf_f}] $tau $window_s] \
            leakage [enc_parallel $in2 $tau $window_s]]
        if {$output eq "x8"} {
            dict set terms gain8 [enc_white $gain8_density [expr {1.0/$cf_f}] $tau $window_s]
        }
        dict set terms r1 [enc_resistor $temp_c [expr {[set r1${output}_ohm] + $gate_ohm}] \
            $tau $window_s $cf_f $gain]
        dict set terms ota [enc_white [expr {$ota2*(1.0 + $ota_excess)}] $charge_gain $tau $window_s]
        dict set terms dac [enc_reference $temp_c [set dac_${output}_ohm] [set dac_${output}_f] \
            $c2 $c1 $cf_f $gain $tau $window_s]
        dict set terms kt_c2 [enc_kt_c2 $temp_c $c2 $c1 $cf_f $gain $tau $window_s]
        dict set terms hold [enc_hold $temp_c [set hold_${output}_f] $hold_excess $c2 $c1 $cf_f $gain $tau $window_s]
        if {$output eq "x8"} {
            set step_v [expr {sqrt($kt*($cin8_f + $cfb8_f))/$cfb8_f}]
            dict set terms gain8_reset [enc_reset_step $step_v $charge_gain $reset_lead_s $tau]
        }
        dict set terms csa_reset [enc_reset_step $csa_step_v [expr {1.0/$cf_f}] $reset_lead_s $tau]

        # 1/f and the bias lines, where the point has them
        foreach name {input sink load} {
            if {[set flicker_$name] ne ""} {
                dict set terms ${name}_flicker [enc_flicker [scale_flicker [set flicker_$name] $referred] \
                    [expr {1.0/$cf_f}] $tau $window_s]
            }
        }
        if {$output eq "x8"} {
            foreach name {gain8_cascode gain8_bias} {
                if {[set ${name}_v2_hz] ne ""} {
                    dict set terms $name [enc_white [expr {[set ${name}_v2_hz]*$gain8_referred}] \
                        [expr {1.0/$cf_f}] $tau $window_s]
                }
            }
            foreach name {gain8 gain8_load gain8_cascode gain8_bias} {
                if {[set flicker_$name] ne ""} {
                    dict set terms ${name}_flicker [enc_flicker [scale_flicker [set flicker_$name] $gain8_referred] \
                        [expr {1.0/$cf_f}] $tau $window_s]
                }
            }
        }
        if {[set flicker_ota_$output] ne ""} {
            dict set terms ota_flicker [enc_flicker [set flicker_ota_$output] $charge_gain $tau $window_s]
        }

        # refer every term but the reset steps to the share the branch
        # collects behind its delays, which 1 - e^-x stands for above
        dict for {name term} $terms {
            if {[llength $delays] && $name ni {gain8_reset csa_reset}} {
                dict set terms $name [expr {$term*$settled/$collected}]
            }
        }
        dict set result terms_$output $terms
        dict set result enc_${output}_e [quadrature {*}[dict values $terms]]
        dict set result x_$output [window_ratio [set tau_${output}_s] $window_s]
        dict set result tau_branch_${output}_s $tau
        dict set result delays_${output}_s $delays
        dict set result t63_${output}_s [t63 $tau $delays]
        dict set result collected_$output $collected
    }
    dict set result ct_f $ct_f
    dict set result tau_x1_s $tau_x1_s
    dict set result tau_x8_s $tau_x8_s
    dict set result rout_csa_ohm $rout_csa_ohm
    dict set result ro8_ohm $ro8_ohm
    dict set result noise_gain8 $noise_gain8
    dict set result sink_share $sink
    dict set result load_share $load
    return $result
}

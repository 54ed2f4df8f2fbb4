# x8 path and integrators

namespace eval sizer {
    # shares and parts of everything after the csa
    variable chain {
        gain8_current_ma    0.12
        ota_current_ma      0.04
        load_f              2e-12
        output_swing_v      0.9
        x8_full_scale_pc    1.25
        trim_range_pct      4
        bank_range_pct      21
        x_choices           {2 2.5 3}
        cap_unit_pf         0.35
        c2x8_choices        {3 4 5 6 8 10 12 14 16 20 24 28}
        c2x1_choices        {1 2 3 4 6 8 12 16}
        r1_ohm_per_um       7370
        r1_unit_most_ohm    10000
        gain8_extra_cp_f    0.3e-12
        gain8_device        nfet_01v8
        gain8_l_choices     {0.5 1}
        gain8_finger_choices {15 20 30 40 60 90 120}
        gain8_cin_choices   {4 4.5 5}
        gain8_default       {w_um 150 l_um 0.5 cin_pf 4}
        gain8_excess        0.3
        gain8_a0            3162
        ota_slope           1.4
        ota_excess          4.3
        hold_excess         10.8
        ota_output_l_um     0.5
        ota_input_w_um      5
        ota_input_l_um      0.9
        ota_flicker_device  nfet_01v8
        ota_a0              3162
        ota_peak_ua         100
        gate_ohm            300
        gate_w_um           4
        reset_lead_s        500e-9
    }
    variable candidates {
        a {gain 8  constant_gm 0 resistor 1 label "gain8, R1x8 and C1x8"}
        b {gain 8  constant_gm 1 resistor 0 label "gain8 into C1x8, constant-gm bias"}
        c {gain 16 constant_gm 0 resistor 1 label "x16 ahead, C1x8/C2x8 halved"}
    }
}

# R and C of a corner over tt; real takes the resistor with the model file's tc
proc sizer::passive_scales {inputs corner real} {
    set row [passive $inputs [dict get $corner name] [dict get $corner temp]]
    set nominal [passive $inputs tt 27]
    set column [expr {$real ? "r_unit_tc_kohm" : "r_unit_kohm"}]
    list [expr {[dict get $row $column]/[dict get $nominal r_unit_kohm]}] \
        [expr {[dict get $row c_unit_pf]/[dict get $nominal c_unit_pf]}]
}

# gm and gate capacitance of gain8's input and of one OTA input at a corner
proc sizer::chain_devices {inputs corner gain8} {
    variable chain
    variable input_vds
    dict with chain {}
    set gain8_w_um [dict get $gain8 w_um]
    set gain8_l_um [dict get $gain8 l_um]
    set name [dict get $corner name]
    set vds [dict get $input_vds gain8]
    set i8 [expr {$gain8_current_ma*1e-3}]
    set id_w8 [expr {$i8*1e6/$gain8_w_um}]
    set gm8 [expr {[device $inputs $gain8_device $name $gain8_l_um $vds $id_w8 gm_id_per_v]*$i8}]
    # the reset switch and the cascode's overlap add to the input's own Cgg
    set cp8 [expr {[device $inputs $gain8_device $name $gain8_l_um $vds $id_w8 cgg_w_ff_um]*$gain8_w_um*1e-15
        + $gain8_extra_cp_f}]
    dict create gm8 $gm8 cp8 $cp8
}

# gm/gds of a device at a VDS between the table's drain voltages, by linear
# interpolation; below the lowest the lowest is taken
proc sizer::gain_at_vds {inputs device corner l_um vds_v id_w_ua_um} {
    set points {0.2 0.5 1.2}
    set vds_v [expr {min(max($vds_v, [lindex $points 0]), [lindex $points end])}]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        if {$vds_v <= $high} {
            break
        }
    }
    set gain_low [device $inputs $device $corner $l_um $low $id_w_ua_um gm_gds]
    set gain_high [device $inputs $device $corner $l_um $high $id_w_ua_um gm_gds]
    expr {$gain_low + ($vds_v - $low)/($high - $low)*($gain_high - $gain_low)}
}

# Noise of gain8 beside its input's white noise at a corner, every part at
# the input's gate: 1/f of the input, the load and both cascodes, the white
# floor of the cascodes, and the pfet cascode's gate line, a bare diode fed
# by one mirror leg. The load's gate line and the nfet cascode's are
# filtered far below the band and have no term. A cascode's gate noise
# reaches the output through the conductance of the device below it, so the
# nfet cascode is referred by (gds/gm) of the input at its VDS, the gate
# line's diode less the cascode's VGS with no body effect, and the pfet
# cascode and its line by the load's gds over gm8.
proc sizer::gain8_noise {inputs corner gain8 ibias_ua} {
    variable chain
    variable input_vds
    variable gain8_noises
    set key [list [dict get $corner name] $gain8 $ibias_ua]
    if {[info exists gain8_noises] && [dict exists $gain8_noises $key]} {
        return [dict get $gain8_noises $key]
    }
    dict with chain {}
    set gain8_w_um [dict get $gain8 w_um]
    set gain8_l_um [dict get $gain8 l_um]
    set fixed $netlist::gain8_fixed
    set name [dict get $corner name]
    set i8 [expr {$gain8_current_ma*1e-3}]
    set load_w [expr {int(round($gain8_current_ma*1e3/$ibias_ua))*[dict get $fixed load_w_um]}]
    set cascode_w [expr {[dict get $fixed cascode_fingers]*[dict get $fixed cascode_w_um]}]
    set pcascode_w [expr {[dict get $fixed pcascode_fingers]*[dict get $fixed pcascode_w_um]}]
    set leg_a [expr {$ibias_ua*1e-6*[dict get $fixed leg_w_um]/[dict get $fixed load_w_um]}]
    set reference_w [expr {[dict get $fixed ref_fingers]*[dict get $fixed ref_w_um]}]
    set ref_a [expr {$ibias_ua*1e-6*[dict get $fixed cascode_ref_w_um]/[dict get $fixed cascode_ref_l_um]
        /($reference_w/[dict get $fixed ref_l_um])}]

    # every device at its bias: gm, and the fit of its noise
    set parts [dict create \
        input [list $gain8_device $gain8_l_um [dict get $input_vds gain8] $i8 $gain8_w_um] \
        load [list pfet_01v8 [dict get $fixed load_l_um] 0.5 $i8 $load_w] \
        cascode [list nfet_01v8 [dict get $fixed cascode_l_um] 0.5 $i8 $cascode_w] \
        pcascode [list pfet_01v8_lvt [dict get $fixed pcascode_l_um] 0.5 $i8 $pcascode_w] \
        pdiode [list pfet_01v8_lvt [dict get $fixed pcascode_bias_l_um] 0.5 $ref_a [dict get $fixed pcascode_bias_w_um]] \
        pleg [list nfet_01v8 [dict get $fixed cascode_ref_l_um] 0.5 $ref_a [dict get $fixed cascode_ref_w_um]]]
    set gm {}
    set fit {}
    dict for {part bias} $parts {
        lassign $bias device l_um vds current w_um
        set id_w [expr {$current*1e6/$w_um}]
        dict set gm $part [expr {[device $inputs $device $name $l_um $vds $id_w gm_id_per_v]*$current}]
        dict set fit $part [flicker $inputs $device $name $l_um $vds $id_w $w_um]
    }

    # the input's VDS and the two cascodes' transfers
    set vgs_diode [device $inputs nfet_01v8 $name [dict get $fixed ncascode_bias_l_um] 0.5 \
        [expr {$leg_a*1e6/[dict get $fixed ncascode_bias_w_um]}] vgs_v]
    set vgs_cascode [device $inputs nfet_01v8 $name [dict get $fixed cascode_l_um] 0.5 \
        [expr {$i8*1e6/$cascode_w}] vgs_v]
    set vds8 [expr {$vgs_diode - $vgs_cascode}]
    set gain8_gain [gain_at_vds $inputs $gain8_device $name $gain8_l_um $vds8 [expr {$i8*1e6/$gain8_w_um}]]
    set load_gain [device $inputs pfet_01v8 $name [dict get $fixed load_l_um] 0.5 [expr {$i8*1e6/$load_w}] gm_gds]
    set gm8 [dict get $gm input]
    set through_n [expr {1.0/$gain8_gain**2}]
    set through_p [expr {([dict get $gm load]/$load_gain/$gm8)**2}]
    set line_p [expr {([dict get $gm pleg]/[dict get $gm pdiode])**2}]

    set shares [dict create input 1.0 load [expr {([dict get $gm load]/$gm8)**2}] \
        cascode $through_n pcascode $through_p \
        pdiode $through_p pleg [expr {$line_p*$through_p}]]
    set pairs {}
    set white {}
    dict for {part share} $shares {
        dict set pairs $part [flicker_pair [dict get $fit $part] $share]
        dict set white $part [expr {[dict get $fit $part white_v2_hz]*$share}]
    }
    set result [dict create \
        flicker_gain8 [dict get $pairs input] flicker_gain8_load [dict get $pairs load] \
        flicker_gain8_cascode [concat [dict get $pairs cascode] [dict get $pairs pcascode]] \
        gain8_cascode_v2_hz [expr {[dict get $white cascode] + [dict get $white pcascode]}] \
        flicker_gain8_bias [concat {*}[lmap part {pdiode pleg} {dict get $pairs $part}]] \
        gain8_bias_v2_hz [expr {[dict get $white pdiode] + [dict get $white pleg]}] \
        input_vds_v $vds8 input_gm_gds $gain8_gain]
    dict set gain8_noises $key $result
    return $result
}

# Room of gain8's output at a corner: it rests at its input's VGS and rises
# to vdd less the load's and the pfet cascode's 2/(gm/ID) and 50 mV
proc sizer::gain8_room {inputs corner gain8 ibias_ua} {
    variable chain
    variable input_vds
    set fixed $netlist::gain8_fixed
    set name [dict get $corner name]
    set i8 [expr {[dict get $chain gain8_current_ma]*1e-3}]
    set rest [device $inputs [dict get $chain gain8_device] $name [dict get $gain8 l_um] [dict get $input_vds gain8] \
        [expr {$i8*1e6/[dict get $gain8 w_um]}] vgs_v]
    set load_w [expr {int(round([dict get $chain gain8_current_ma]*1e3/$ibias_ua))*[dict get $fixed load_w_um]}]
    set pcascode_w [expr {[dict get $fixed pcascode_fingers]*[dict get $fixed pcascode_w_um]}]
    set gm_id_load [device $inputs pfet_01v8 $name [dict get $fixed load_l_um] 0.5 [expr {$i8*1e6/$load_w}] gm_id_per_v]
    set gm_id_cascode [device $inputs pfet_01v8_lvt $name [dict get $fixed pcascode_l_um] 0.5 \
        [expr {$i8*1e6/$pcascode_w}] gm_id_per_v]
    set top [expr {[dict get $corner vdd] - 2.0/$gm_id_load - 2.0/$gm_id_cascode - 0.05}]
    dict create rest_v $rest top_v $top room_v [expr {$top - $rest}]
}

# 1/f of one OTA's input pair at its input, both devices. The tables hold no
# native device, so nfet_01v8 at the pair's length and current stands in.
proc sizer::ota_flicker {inputs corner ibias_ua} {
    variable chain
    set units $netlist::ota_units
    set ratio [ota_ratio $ibias_ua]
    set side_a [expr {[dict get $units tail]*$ratio*$ibias_ua*1e-6/32.0/2.0}]
    set w_um [expr {[dict get $units pair]*$ratio*[dict get $chain ota_input_w_um]}]
    set fit [flicker $inputs [dict get $chain ota_flicker_device] [dict get $corner name] \
        [dict get $chain ota_input_l_um] 0.5 [expr {$side_a*1e6/$w_um}] $w_um]
    flicker_pair $fit 2.0
}

# gm of one OTA input and of its output stage at a corner. The native input
# pair runs in weak inversion, gm = I/(n kT/q), since the tables hold no
# native device; the output pair's gm is looked up.
proc sizer::ota_devices {inputs corner ibias_ua} {
    variable chain
    set units $netlist::ota_units
    set ratio [ota_ratio $ibias_ua]
    set unit_a [expr {$ratio*$ibias_ua*1e-6/32.0}]
    set side_a [expr {[dict get $units tail]*$unit_a/2.0}]
    set thermal_v [expr {[eqn::kt [dict get $corner temp]]/1.602176634e-19}]
    set gm1 [expr {$side_a/([dict get $chain ota_slope]*$thermal_v)}]
    set output_a [expr {[dict get $units output]*$unit_a}]
    set fingers [expr {[dict get $units output]*[dict get $units output_width]*$ratio}]
    set id_w [expr {$output_a*1e6/$fingers}]
    set name [dict get $corner name]
    set l_um [dict get $chain ota_output_l_um]
    set gm2 [expr {([device $inputs pfet_01v8 $name $l_um 0.5 $id_w gm_id_per_v]
        + [device $inputs nfet_01v8 $name $l_um 0.5 $id_w gm_id_per_v])*$output_a}]
    lassign [passive_scales $inputs $corner 0] r_scale c_scale
    dict create gm_ota $gm1 gm_out $gm2 c_scale $c_scale
}

# The OTA's share of a branch and the capacitance of its held loop, with
# C1 and C2 at the corner, and the share as simulated; the template sets its
# Miller and hold capacitors from C1 and C2 in units. R1 is sized with the
# first share, so the sizes stay as they were drawn.
proc sizer::ota_share {ota c1_f c2_f} {
    variable chain
    set unit [expr {[dict get $chain cap_unit_pf]*1e-12*[dict get $ota c_scale]}]
    lassign [netlist::ota_capacitors [expr {int(round($c1_f/$unit))}] [expr {int(round($c2_f/$unit))}]] \
        cc_pf hold_pf
    set cc [expr {$cc_pf*1e-12*[dict get $ota c_scale]}]
    set share [eqn::ota_miller [dict get $ota gm_ota] [dict get $ota gm_out] $cc $c2_f [dict get $chain load_f]]
    set simulated [eqn::ota_miller_share [dict get $ota gm_ota] $cc $c2_f $eqn::ota_share_factor]
    # the held loop has both capacitors and a feedback factor near one
    list $share [expr {$cc + $hold_pf*1e-12*[dict get $ota c_scale]}] $simulated
}

# On-resistance of a gate switch at a corner from the tables, VDS 0.2 V over
# the current of both devices with the channel at ref: the nfet at VGS
# vdd - ref and the lvt pfet at VSG ref. The tables tie source and bulk, so
# the weaker device of the two is taken without its body effect.
proc sizer::gate_switch {inputs corner ref_v} {
    variable chain
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set nfet_w [dict get $chain gate_w_um]
    set pfet_w [expr {[dict get $netlist::ota_units gate_p_ratio]*$nfet_w}]
    set current_ua 0.0
    foreach {device w_um l_um vgs} [list nfet_01v8 $nfet_w 0.15 [expr {$vdd - $ref_v}] \
            pfet_01v8_lvt $pfet_w 0.35 $ref_v] {
        set id_w [charz::lookup [dict get $inputs mos $device] $name $l_um 0.2 vgs_v $vgs id_w_ua_um]
        set current_ua [expr {$current_ua + $id_w*$w_um}]
    }
    expr {0.2/($current_ua*1e-6)}
}

# Whole units of ibias in one OTA, never above its share
proc sizer::ota_ratio {ibias_ua} {
    variable chain
    expr {max(1, int(floor([dict get $chain ota_current_ma]*1e3/$ibias_ua + 1e-9)))}
}

# Current of one OTA as drawn
proc sizer::ota_current {csa} {
    set ibias_ua [dict get $csa choice ibias_ua]
    expr {[ota_ratio $ibias_ua]*$ibias_ua*1e-6}
}

# Current that gives gain8's input a gm at a corner, by bisection in the
# table; a constant-gm bias sets gm, and the current follows
proc sizer::gain8_current {inputs corner gain8 gm_siemens} {
    variable chain
    variable input_vds
    set low 1e-6
    set high 1e-3
    set name [dict get $corner name]
    set gain8_w_um [dict get $gain8 w_um]
    set l_um [dict get $gain8 l_um]
    set device [dict get $chain gain8_device]
    foreach step [lrepeat 40 {}] {
        set current [expr {sqrt($low*$high)}]
        set gm [expr {[device $inputs $device $name $l_um [dict get $input_vds gain8] \
            [expr {$current*1e6/$gain8_w_um}] gm_id_per_v]*$current}]
        if {$gm < $gm_siemens} {
            set low $current
        } else {
            set high $current
        }
    }
    if {$high >= 1e-3 || $low <= 1e-6} {
        error [format "gain8: no current up to 1 mA gives gm %.3g mS at %s" [expr {$gm_siemens*1e3}] $name]
    }
    expr {sqrt($low*$high)}
}

# gain8's input and Cin that give the least x8 ENC at the worst corner or
# crossing, every one evaluated at a point of the chain; more gate area
# lowers the input's 1/f and adds Cgs to the noise gain, and more Cin loads
# the csa
proc sizer::gain8_choice {inputs spec csa point} {
    variable chain
    set options {}
    foreach l_um [dict get $chain gain8_l_choices] {
        foreach fingers [dict get $chain gain8_finger_choices] {
            foreach cin_pf [dict get $chain gain8_cin_choices] {
                set gain8 [dict create w_um [expr {$fingers*10.0}] l_um $l_um cin_pf $cin_pf]
                lappend options [list $gain8 [chain_point $inputs $spec $csa [dict get $point candidate] \
                    [dict get $point x] [dict get $point c2x8_units] [dict get $point c2x1_units] $gain8]]
            }
        }
    }
    best_gain8 $options
}

# The option of least x8 ENC among those whose point meets every share, or
# the nearest when none does; each option is a pair of gain8 and its point
proc sizer::best_gain8 {options} {
    set best ""
    foreach option $options {
        lassign $option gain8 point
        if {[llength [dict get $point fails]] > 0 || ![dict exists $point worst_enc_x8_e]} {
            continue
        }
        if {$best eq "" || [dict get $point worst_enc_x8_e] < $best_enc} {
            set best $gain8
            set best_enc [dict get $point worst_enc_x8_e]
        }
    }
    if {$best eq ""} {
        set points [lmap option $options {lindex $option 1}]
        set nearest [nearest $points worst_enc_x8_e]
        if {$nearest eq ""} {
            error "no gain8 input and Cin reach a tau of window/x"
        }
        set best [dict get $nearest gain8]
    }
    return $best
}

# One point of the chain: a candidate, x, C1x8 and C1x1 at tt, with every
# corner's budget, time constants, gap and peak currents
proc sizer::chain_point {inputs spec csa name x c2x8_units c2x1_units gain8} {
    variable chain
    variable candidates
    dict with chain {}
    set candidate [dict get $candidates $name]
    set gain [dict get $candidate gain]
    set window [expr {[dict get $spec window_ns]*1e-9}]
    set tau [expr {$window/$x}]
    set predictions [dict get $csa predictions]
    set tt_corner [lindex [dict get $inputs corners] 0]
    set tt [dict get $predictions tt]
    set devices_tt [chain_devices $inputs $tt_corner $gain8]
    set cin8 [expr {[dict get $gain8 cin_pf]*1e-12}]
    set cfb8 [expr {$cin8/$gain}]

    # resistances at tt that put each branch's tau at window/x
    set cf_tt [expr {[dict get $tt cf_cal_x${x}_pf]*1e-12}]
    set ct_tt [expr {[dict get $tt ct_pf]*1e-12}]
    set rout_csa [expr {$ct_tt/([dict get $tt gm_in_ms]*1e-3*$cf_tt)}]
    # C1/C2 a whole number of units that puts full scale near the output swing
    set csa_swing [expr {[dict get $spec full_scale_pc]*1e-12/$cf_tt}]
    set ratio [expr {max(1, round($output_swing_v/($csa_swing*(1.0 - exp(-$x)))))}]
    set c1x8_units [expr {$c2x8_units*$ratio*8.0/$gain}]
    if {$c1x8_units != round($c1x8_units)} {
        return [dict create candidate $name x $x c2x8_units $c2x8_units c2x1_units $c2x1_units \
            fails [list "C1x8 of $c1x8_units units is not whole"]]
    }
    set unit [expr {$cap_unit_pf*1e-12}]
    set c1x1 [expr {$c2x1_units*$ratio*$unit}]
    set c2x1 [expr {$c2x1_units*$unit}]
    set c1x8 [expr {$c1x8_units*$unit}]
    set c2x8 [expr {$c2x8_units*$unit}]
    # keep to the capacitors the integrator template is drawn for
    foreach {name_c value} [list c1x1 $c1x1 c2x1 $c2x1 c1x8 $c1x8 c2x8 $c2x8] {
        lassign [dict get $netlist::integrator_capacitor_pf [string range $name_c 0 1]] least most
        if {$value*1e12 < $least - 1e-9 || $value*1e12 > $most + 1e-9} {
            return [dict create candidate $name x $x c2x8_units $c2x8_units c2x1_units $c2x1_units fails [list [format \
                "%s of %.3g pF is outside the integrator template's %g to %g pF" $name_c [expr {$value*1e12}] $least $most]]]
        }
    }
    set ibias_ua [dict get $csa choice ibias_ua]
    set ota_tt [ota_devices $inputs $tt_corner $ibias_ua]
    set rota1 [lindex [ota_share $ota_tt $c1x1 $c2x1] 0]
    set rota8 [lindex [ota_share $ota_tt $c1x8 $c2x8] 0]
    set ng8 [eqn::noise_gain $cin8 $cfb8 [dict get $devices_tt cp8]]
    set ro8 [expr {$ng8/[dict get $devices_tt gm8]}]
    set r1x1 [expr {$tau/$c1x1 - $gate_ohm - $rout_csa - $rota1}]
    set r1x8 [expr {[dict get $candidate resistor] ? $tau/$c1x8 - $gate_ohm - $ro8 - $rota8 : 0.0}]
    set result [dict create candidate $name x $x c2x8_units $c2x8_units c2x1_units $c2x1_units gain8 $gain8 \
        ratio $ratio c1x1_f $c1x1 c2x1_f $c2x1 c1x8_f $c1x8 c2x8_f $c2x8 \
        r1x1_ohm $r1x1 r1x8_ohm $r1x8 cin8_f $cin8 cfb8_f $cfb8 gain $gain fails {}]
    # gain8's Cin with its trim and the x1 branch load the csa, sized for load_f
    variable shares
    set csa_load [expr {$cin8*(1.0 + $trim_range_pct/100.0) + $c1x1}]
    dict set result csa_load_f $csa_load
    if {$csa_load > [dict get $shares load_f]*(1.0 + 1e-9)} {
        dict lappend result fails [format "gain8's Cin and C1x1 load the csa with %.2f pF, above the %.2f pF it is sized for" \
            [expr {$csa_load*1e12}] [expr {[dict get $shares load_f]*1e12}]]
    }
    if {$r1x8 < 0} {
        dict lappend result fails [format "gain8 and the OTA alone make tau x8 %.0f ns, above %.0f ns" \
            [expr {($gate_ohm + $ro8 + $rota8)*$c1x8*1e9}] [expr {$tau*1e9}]]
        return $result
    }
    if {$r1x1 < 0} {
        return $result
    }
    foreach output {x1 x8} {
        set r1 [set r1${output}]
        if {$r1 > $netlist::integrator_r1_most_kohm*1e3} {
            dict lappend result fails [format "R1%s of %.1f kohm is above the integrator template's %g kohm" \
                $output [expr {$r1*1e-3}] $netlist::integrator_r1_most_kohm]
        }
    }

    # every corner: budget, gap with the simulated and with the real resistor, peaks
    set worst_x8 0.0
    set worst_deficit 0.0
    set gaps {}
    set real_gaps {}
    set peak_ota 0.0
    set peak8 0.0
    set worst_current 0.0
    set iref_high [expr {[dict get $spec iref_tolerance_pct]/100.0}]
    # gain8 draws its load and its bias units, each a mirror of ibias
    set ibias_a [expr {$ibias_ua*1e-6*(1.0 + $iref_high)}]
    set gain8_ratio [expr {int(round($gain8_current_ma*1e3/$ibias_ua))}]
    set mirrored_i8 [expr {($gain8_ratio + $netlist::gain8_bias_units)*$ibias_a}]
    # the bias cell's lines and its own branch
    set bias_a [expr {[netlist::bias_units [bias_sizes $spec $ibias_ua]]*$ibias_ua*1e-6}]
    # Cinj on the input, and the pedestal DACs behind their filters
    set cinj [dict get [size_injection] cinj_f]
    set dacs [pedestal_dacs $inputs $spec]
    foreach corner [dict get $inputs corners] {
        set corner_name [dict get $corner name]
        set p [dict get $predictions $corner_name]
        set devices [chain_devices $inputs $corner $gain8]
        lassign [passive_scales $inputs $corner 0] r_scale c_scale
        set gm8 [dict get $devices gm8]
        set i8 $mirrored_i8
        if {[dict get $candidate constant_gm]} {
            set gm8 [expr {[dict get $devices_tt gm8]/$r_scale}]
            # the real resistor drifts with temperature, and the current with it
            set gm8_real [expr {[dict get $devices_tt gm8]/[lindex [passive_scales $inputs $corner 1] 0]}]
            set i8 [expr {[gain8_current $inputs $corner $gain8 $gm8_real]
                + $netlist::gain8_bias_units*$ibias_a}]
        }
        set current [expr {$i8 + (2.0*[ota_current $csa] + $bias_a)*(1.0 + $iref_high)}]
        dict set result corners $corner_name current_ma [expr {$current*1e3}]
        dict set result corners $corner_name gain8_current_ma [expr {$i8*1e3}]
        dict set result corners $corner_name ota_current_ma [expr {[ota_current $csa]*(1.0 + $iref_high)*1e3}]
        set worst_current [expr {max($worst_current, $current)}]
        set ota [ota_devices $inputs $corner $ibias_ua]
        lassign [ota_share $ota [expr {$c1x1*$c_scale}] [expr {$c2x1*$c_scale}]] ota_x1 hold_x1 ota_x1_simulated
        lassign [ota_share $ota [expr {$c1x8*$c_scale}] [expr {$c2x8*$c_scale}]] ota_x8 hold_x8 ota_x8_simulated
        set references [dict get $sizer::trim ped_target_v]
        set delayed [dict create csa_gbp_rad_s [dict get $p gbp_rad_s] \
            gate_x1_ohm [gate_switch $inputs $corner [dict get $references x1]] \
            gate_x8_ohm [gate_switch $inputs $corner [dict get $references x8]] \
            ota_x1_ohm $ota_x1_simulated ota_x8_ohm $ota_x8_simulated]
        set point [dict create temp_c [dict get $corner temp] window_s $window \
            leakage_a [expr {[dict get $spec leakage_na]*1e-9}] reset_lead_s $reset_lead_s \
            cd_f [expr {[dict get $spec cd_pf]*1e-12}] cgs_f [expr {[dict get $p cgs_pf]*1e-12}] \
            cf_f [expr {[dict get $p cf_cal_x${x}_pf]*1e-12}] cbank_f [expr {$cinj*$c_scale}] \
            gm_in_siemens [expr {[dict get $p gm_in_ms]*1e-3}] sink_rs_ohm [dict get $p sink_rs_ohm] \
            gm_sink_siemens [expr {[dict get $p gm_sink_ms]*1e-3}] \
            gm_load_siemens [expr {[dict get $p gm_load_ms]*1e-3}] \
            gain8 $gain gm8_siemens $gm8 gain8_excess $gain8_excess \
            cin8_f [expr {$cin8*$c_scale}] cfb8_f [expr {$cfb8*$c_scale}] cp8_f [dict get $devices cp8] \
            r1x1_ohm [expr {$r1x1*$r_scale}] c1x1_f [expr {$c1x1*$c_scale}] c2x1_f [expr {$c2x1*$c_scale}] \
            r1x8_ohm [expr {$r1x8*$r_scale}] c1x8_f [expr {$c1x8*$c_scale}] c2x8_f [expr {$c2x8*$c_scale}] \
            gate_ohm $gate_ohm gm_ota_x1_siemens [dict get $ota gm_ota] \
            gm_ota_x8_siemens [dict get $ota gm_ota] ota_excess $ota_excess \
            ota_x1_ohm $ota_x1 ota_x8_ohm $ota_x8 hold_x1_f $hold_x1 hold_x8_f $hold_x8 \
            hold_excess $hold_excess \
            dac_x1_ohm [expr {[dict get $dacs x1 predictions $corner_name resistance_kohm]*1e3}] \
            dac_x8_ohm [expr {[dict get $dacs x8 predictions $corner_name resistance_kohm]*1e3}] \
            dac_x1_f [expr {[dict get $dacs x1 predictions $corner_name filter_pf]*1e-12}] \
            dac_x8_f [expr {[dict get $dacs x8 predictions $corner_name filter_pf]*1e-12}]]
        set gain8_extra [gain8_noise $inputs $corner $gain8 $ibias_ua]
        set ota_pairs [ota_flicker $inputs $corner $ibias_ua]
        dict set point flicker_input [list [dict get $p input_flicker_1hz_v2_hz] [dict get $p input_flicker_slope]]
        dict set point flicker_sink [list [dict get $p sink_flicker_1hz_v2_hz] [dict get $p sink_flicker_slope]]
        dict set point flicker_load [list [dict get $p load_flicker_1hz_v2_hz] [dict get $p load_flicker_slope]]
        foreach key {flicker_gain8 flicker_gain8_load flicker_gain8_cascode gain8_cascode_v2_hz
                flicker_gain8_bias gain8_bias_v2_hz} {
            dict set point $key [dict get $gain8_extra $key]
        }
        dict set point flicker_ota_x1 $ota_pairs
        dict set point flicker_ota_x8 $ota_pairs
        dict set point delayed $delayed
        set budget [eqn::budget $point]
        dict set result corners $corner_name budget $budget
        dict set result corners $corner_name gain8_input_vds_v [dict get $gain8_extra input_vds_v]
        dict set result corners $corner_name gain8_gm_gds [dict get $gain8_extra input_gm_gds]

        # deficit with the x1 branch as sized, against the csa's share for the
        # model. The branch draws its current through R1, the gate switch and
        # the OTA's input; the csa's own output resistance is left out, which
        # errs on the high side.
        set cd [dict get $point cd_f]
        set cf_base [expr {[dict get $p cf_pf]*1e-12}]
        set ct_base [expr {$cd + [dict get $point cgs_f] + $cf_base + [dict get $point cbank_f]}]
        set r_branch [expr {[dict get $budget tau_x1_s]/[dict get $point c1x1_f] - [dict get $budget rout_csa_ohm]}]
        set deficit [dict get [eqn::deficit $cd $ct_base $cf_base [dict get $p g0] \
            [dict get $point gm_in_siemens] $window \
            [list x1 [list $r_branch [dict get $budget tau_x1_s]]]] deficit]
        dict set result corners $corner_name deficit_pct [expr {100.0*$deficit}]
        set worst_deficit [expr {max($worst_deficit, 100.0*$deficit)}]
        dict set result corners $corner_name gm8 $gm8
        dict set result corners $corner_name gm_ota [dict get $ota gm_ota]
        dict set result corners $corner_name gm_out [dict get $ota gm_out]
        dict set result corners $corner_name ota_x1_ohm $ota_x1
        dict set result corners $corner_name ota_x8_ohm $ota_x8
        dict set result corners $corner_name delayed $delayed
        set worst_x8 [expr {max($worst_x8, [dict get $budget enc_x8_e])}]

        # gap of x8 against x1: with the RC of the sized parts alone, on which
        # the x8 trim is centred and the spreads are judged, and with each
        # branch's RC and delays as simulated, which is predicted
        set ng [dict get $budget noise_gain8]
        foreach real {0 1 delayed} {
            set tau_x1 [dict get $budget tau_x1_s]
            set tau_x8 [dict get $budget tau_x8_s]
            set delays_x1 {}
            set delays_x8 {}
            if {$real eq "delayed"} {
                set tau_x1 [dict get $budget tau_branch_x1_s]
                set tau_x8 [dict get $budget tau_branch_x8_s]
                set delays_x1 [dict get $budget delays_x1_s]
                set delays_x8 [dict get $budget delays_x8_s]
            }
            if {$real eq "1"} {
                lassign [passive_scales $inputs $corner 1] real_scale
                set extra [expr {($real_scale - $r_scale)*1.0}]
                set tau_x1 [expr {$tau_x1 + $extra*$r1x1*$c1x1*$c_scale}]
                set r8_extra [expr {$extra*$r1x8}]
                if {[dict get $candidate constant_gm]} {
                    set r8_extra [expr {$ro8*($real_scale - $r_scale)}]
                }
                set tau_x8 [expr {$tau_x8 + $r8_extra*$c1x8*$c_scale}]
            }
            set x1 [dict create cf_f 1 c1_f $c1x1 c2_f $c2x1 tau_s $tau_x1 window_s $window \
                a0_integrator $ota_a0 delays_s $delays_x1]
            set x8 [dict create cf_f 1 gain $gain c1_f $c1x8 c2_f $c2x8 tau_s $tau_x8 \
                window_s $window a0_integrator $ota_a0 a0_gain8 $gain8_a0 noise_gain8 $ng \
                delays_s $delays_x8]
            # the x8 integrator's C1/C2 is 8/G of the x1's, so the gain ahead counts as 8
            set gap [expr {(1.0 + [eqn::gap $x1 $x8])*$gain/8.0 - 1.0}]
            if {$real eq "1"} {
                dict set real_gaps $corner_name $gap
            } elseif {$real eq "0"} {
                dict set gaps $corner_name $gap
                dict set result corners $corner_name gap $gap
            } else {
                # gains before trim, with the corner's Cf alone
                set cf_untrimmed [expr {[dict get $p cf_pf]*1e-12}]
                dict set result corners $corner_name gain_x1_v_pc \
                    [dict get [eqn::gain [dict replace $x1 cf_f $cf_untrimmed]] gain_v_per_pc]
                dict set result corners $corner_name gain_x8_v_pc \
                    [dict get [eqn::gain [dict replace $x8 cf_f $cf_untrimmed]] gain_v_per_pc]
                dict set result corners $corner_name gap_delayed $gap
            }
        }

        # gain8's swing at x8 full scale within its room
        set cf_corner [dict get $point cf_f]
        set room8 [gain8_room $inputs $corner $gain8 $ibias_ua]
        set swing8 [expr {$gain*$x8_full_scale_pc*1e-12/$cf_corner}]
        dict set result corners $corner_name gain8_room_v [dict get $room8 room_v]
        dict set result corners $corner_name gain8_swing_v $swing8
        if {$swing8 > [dict get $room8 room_v]} {
            dict lappend result fails [format "%s: gain8 swings %.3f V at x8 full scale, above its room of %.3f V" \
                $corner_name $swing8 [dict get $room8 room_v]]
        }

        # peak currents at full scale of each output
        set v1 [expr {[dict get $spec full_scale_pc]*1e-12/$cf_corner}]
        set v8 [expr {$gain*$x8_full_scale_pc*1e-12/$cf_corner}]
        set peak_x1 [eqn::peak_current [dict get $point c1x1_f] $v1 [dict get $budget tau_x1_s] $load_f \
            [dict get $point c2x1_f]]
        set peak_x8 [eqn::peak_current [dict get $point c1x8_f] $v8 [dict get $budget tau_x8_s] $load_f \
            [dict get $point c2x8_f]]
        set peak_gain8 [expr {[dict get $point c1x8_f]*$v8/[dict get $budget tau_x8_s]}]
        dict set result corners $corner_name peak_x1_ua [expr {$peak_x1*1e6}]
        dict set result corners $corner_name peak_x8_ua [expr {$peak_x8*1e6}]
        dict set result corners $corner_name peak_gain8_ua [expr {$peak_gain8*1e6}]
        set peak_ota [expr {max($peak_ota, $peak_x1, $peak_x8)}]
        set peak8 [expr {max($peak8, $peak_gain8)}]
    }
    # gain spread of x1 that the common bank must cover: every corner at
    # -20, 27 and 85 C with the real resistor
    set settled {}
    foreach corner [dict get $inputs corners] {
        set budget [dict get $result corners [dict get $corner name] budget]
        set fixed [expr {[dict get $budget tau_x1_s] - $r1x1*[lindex [passive_scales $inputs $corner 0] 0]
            *$c1x1*[lindex [passive_scales $inputs $corner 0] 1]}]
        foreach temp {-20 27 85} {
            set row [passive $inputs [dict get $corner name] $temp]
            set r_real [expr {[dict get $row r_unit_tc_kohm]/[dict get [passive $inputs tt 27] r_unit_kohm]}]
            set c_real [lindex [passive_scales $inputs $corner 0] 1]
            set tau_real [expr {$fixed + $r1x1*$r_real*$c1x1*$c_real}]
            lappend settled [expr {1.0 - exp(-$window/$tau_real)}]
        }
    }
    set gain_spread [expr {100.0*([tcl::mathfunc::max {*}$settled]/[tcl::mathfunc::min {*}$settled] - 1.0)}]
    dict set result gain_spread_pct $gain_spread
    if {$gain_spread > $bank_range_pct} {
        dict lappend result fails [format "the x1 gain spreads %.1f %% over corners and temperatures, beyond the bank's %g %%" \
            $gain_spread $bank_range_pct]
    }

    set spread [dict get [eqn::gap_spread $gaps] spread]
    set real_spread [dict get [eqn::gap_spread $real_gaps] spread]
    dict set result worst_enc_x8_e $worst_x8
    dict set result gap_spread_pct [expr {100.0*$spread}]
    dict set result real_gap_spread_pct [expr {100.0*$real_spread}]
    dict set result peak_ota_ua [expr {$peak_ota*1e6}]
    dict set result peak_gain8_ua [expr {$peak8*1e6}]
    dict set result current_ma [expr {$worst_current*1e3}]
    variable shares
    set csa_worst 0.0
    dict for {corner_name p} $predictions {
        set csa_worst [expr {max($csa_worst, [dict get $p idd_iref_high_ma])}]
    }
    set total_ma [expr {$csa_worst + $worst_current*1e3}]
    dict set result channel_current_ma $total_ma
    if {$total_ma > [dict get $spec idd_max_ma]} {
        dict lappend result fails [format "the channel draws %.3f mA with iref %g %% high, above %g mA" \
            $total_ma [dict get $spec iref_tolerance_pct] [dict get $spec idd_max_ma]]
    }
    dict set result deficit_pct $worst_deficit
    if {$worst_deficit > [dict get $shares deficit_pct]} {
        dict lappend result fails [format "the deficit with the x1 branch is %.3f %%, above the model's %g %%" \
            $worst_deficit [dict get $shares deficit_pct]]
    }
    if {$peak_ota*1e6 > $ota_peak_ua} {
        dict lappend result fails [format "the OTAs must deliver %.0f uA, above %g uA" [expr {$peak_ota*1e6}] $ota_peak_ua]
    }
    if {$peak8 > $gain8_current_ma*1e-3} {
        dict lappend result fails [format "gain8 must deliver %.0f uA, above its %g mA" [expr {$peak8*1e6}] $gain8_current_ma]
    }
    if {100.0*$real_spread > $trim_range_pct} {
        dict lappend result fails [format "the x8/x1 gap spreads %.2f %% with the real resistor, beyond the %g %% trim" \
            [expr {100.0*$real_spread}] $trim_range_pct]
    }
    return $result
}

# Least ENC of x8 among the points that meet every share
proc sizer::best_chain {points} {
    set best ""
    foreach point $points {
        if {[llength [dict get $point fails]] > 0 || ![dict exists $point worst_enc_x8_e]} {
            continue
        }
        if {$best eq "" || [dict get $point worst_enc_x8_e] < [dict get $best worst_enc_x8_e]} {
            set best $point
        }
    }
    return $best
}

# Size the x8 path and the integrators: every candidate, x and C1
proc sizer::size_chain {inputs spec csa} {
    variable chain
    variable candidates
    # sweep with gain8 as it was, choose gain8 at the best point, and sweep
    # again until the choice holds
    set gain8 [dict get $chain gain8_default]
    set points [chain_points $inputs $spec $csa $gain8]
    foreach round {1 2 3 4} {
        set best [best_chain $points]
        if {$best eq ""} {
            set best [nearest $points worst_enc_x8_e]
        }
        if {$best eq ""} {
            error "no point of the x8 path reaches a tau of window/x with gain8's input of [dict get $gain8 w_um] um"
        }
        set chosen [gain8_choice $inputs $spec $csa $best]
        if {$chosen eq $gain8} {
            break
        }
        set gain8 $chosen
        set points [chain_points $inputs $spec $csa $gain8]
    }
    if {$chosen ne $gain8} {
        error "gain8's input and Cin did not settle in four sweeps"
    }
    puts [format "sizer: gain8 input %g um of L %g um, Cin %g pF, in %d sweeps" [dict get $gain8 w_um] \
        [dict get $gain8 l_um] [dict get $gain8 cin_pf] $round]
    puts "sizer: [llength $points] points of the x8 path and integrators evaluated"

    # the best of each candidate side by side, or its nearest with its
    # failures, then the best of all
    set table {}
    foreach name [dict keys $candidates] {
        set own [lsearch -all -inline -index 1 $points $name]
        set best [best_chain $own]
        if {$best eq ""} {
            set best [nearest $own worst_enc_x8_e]
        }
        dict set table $name $best
    }
    # with no point that meets every share, the nearest is sized and its
    # failures are written beside it
    set best [best_chain $points]
    if {$best eq ""} {
        set best [nearest $points worst_enc_x8_e]
        if {$best eq ""} {
            error "no point of the x8 path reaches a tau of window/x"
        }
        puts "sizer: no x8 path meets every share; the nearest fails: [join [dict get $best fails] {; }]"
    }
    puts [format "sizer: x8 path %s (%s), x = %g, C1x8 %.0f pF, C1x1 %.0f pF, ENC x8 %.0f e- at worst" \
        [dict get $best candidate] [dict get $candidates [dict get $best candidate] label] [dict get $best x] \
        [expr {[dict get $best c1x8_f]*1e12}] [expr {[dict get $best c1x1_f]*1e12}] [dict get $best worst_enc_x8_e]]
    dict create best $best table $table gain8 $gain8 points $points
}

# Every candidate, x and C2 with one gain8
proc sizer::chain_points {inputs spec csa gain8} {
    variable chain
    variable candidates
    set points {}
    foreach name [dict keys $candidates] {
        foreach x [dict get $chain x_choices] {
            foreach c2x8_units [dict get $chain c2x8_choices] {
                foreach c2x1_units [dict get $chain c2x1_choices] {
                    lappend points [chain_point $inputs $spec $csa $name $x $c2x8_units $c2x1_units $gain8]
                }
            }
        }
    }
    return $points
}

# Sizes of gain8 and both integrators for the netlister
proc sizer::chain_sizes {chain_result csa_choice} {
    variable chain
    dict with chain {}
    set best [dict get $chain_result best]
    set ibias [dict get $csa_choice ibias_ua]
    set unit_w [format %.2f [netlist::mim_side_um $cap_unit_pf]]
    set gain [dict get $best gain]
    set cfb_units 1
    set chosen [dict get $chain_result gain8]
    set gain8 [dict create \
        input_fingers [expr {int(round([dict get $chosen w_um]/10.0))}] \
        input_l_um [dict get $chosen l_um] current_ratio [expr {int(round($gain8_current_ma*1e3/$ibias))}] \
        cin_units [expr {$gain*$cfb_units}] cfb_units $cfb_units \
        cap_w_um [format %.2f [netlist::mim_side_um [expr {double([dict get $chosen cin_pf])/$gain}]]] ibias_ua $ibias]
    set result [dict create gain8 $gain8]
    foreach output {x1 x8} {
        set r1 [dict get $best r1${output}_ohm]
        set units [expr {$r1 > 0 ? int(ceil($r1/$r1_unit_most_ohm)) : 0}]
        set length [expr {$units > 0 ? [format %.2f [expr {$r1/$units/$r1_ohm_per_um}]] : 1.0}]
        dict set result integrator_$output [dict create \
            c1_units [expr {int(round([dict get $best c1${output}_f]/($cap_unit_pf*1e-12)))}] \
            c2_units [expr {int(round([dict get $best c2${output}_f]/($cap_unit_pf*1e-12)))}] \
            cap_w_um $unit_w r1_units $units r1_l_um $length gate_w_um $gate_w_um \
            ota_ratio [ota_ratio $ibias] ibias_ua $ibias]
    }
    return $result
}

# Predictions of the chain at every corner: ENC of both outputs with every
# term, tau of each branch, x, the gap and the currents
proc sizer::chain_predictions {chain_result} {
    set best [dict get $chain_result best]
    set predictions {}
    dict for {corner figures} [dict get $best corners] {
        set budget [dict get $figures budget]
        dict set predictions $corner [dict create \
            enc_x8_e [dict get $budget enc_x8_e] enc_x1_e [dict get $budget enc_x1_e] \
            tau_x1_ns [expr {[dict get $budget tau_x1_s]*1e9}] tau_x8_ns [expr {[dict get $budget tau_x8_s]*1e9}] \
            x_x1 [dict get $budget x_x1] x_x8 [dict get $budget x_x8] \
            ro8_ohm [dict get $budget ro8_ohm] gap_pct [expr {100.0*[dict get $figures gap_delayed]}] \
            gap_rc_pct [expr {100.0*[dict get $figures gap]}] \
            gm8_ms [expr {[dict get $figures gm8]*1e3}] gm_ota_ms [expr {[dict get $figures gm_ota]*1e3}] \
            gm_ota_out_ms [expr {[dict get $figures gm_out]*1e3}] \
            ota_x1_ohm [dict get $figures ota_x1_ohm] ota_x8_ohm [dict get $figures ota_x8_ohm] \
            tau_branch_x1_ns [expr {[dict get $budget tau_branch_x1_s]*1e9}] \
            tau_branch_x8_ns [expr {[dict get $budget tau_branch_x8_s]*1e9}] \
            gate_x1_ohm [dict get $figures delayed gate_x1_ohm] gate_x8_ohm [dict get $figures delayed gate_x8_ohm] \
            ota_x1_simulated_ohm [dict get $figures delayed ota_x1_ohm] \
            ota_x8_simulated_ohm [dict get $figures delayed ota_x8_ohm] \
            csa_rise_ns [expr {[lindex [dict get $budget delays_x8_s] 0]*1e9}] \
            gain8_output_ns [expr {[lindex [dict get $budget delays_x8_s] 1]*1e9}] \
            ota_x1_output_ns [expr {[lindex [dict get $budget delays_x1_s] 1]*1e9}] \
            ota_x8_output_ns [expr {[lindex [dict get $budget delays_x8_s] 2]*1e9}] \
            t63_x1_ns [expr {[dict get $budget t63_x1_s]*1e9}] t63_x8_ns [expr {[dict get $budget t63_x8_s]*1e9}] \
            collected_x1 [dict get $budget collected_x1] collected_x8 [dict get $budget collected_x8] \
            noise_gain8 [dict get $budget noise_gain8] \
            gain8_input_vds_v [dict get $figures gain8_input_vds_v] gain8_gm_gds [dict get $figures gain8_gm_gds] \
            gain_x1_v_pc [dict get $figures gain_x1_v_pc] gain_x8_v_pc [dict get $figures gain_x8_v_pc] \
            peak_x1_ua [dict get $figures peak_x1_ua] peak_x8_ua [dict get $figures peak_x8_ua] \
            peak_gain8_ua [dict get $figures peak_gain8_ua] deficit_pct [dict get $figures deficit_pct] \
            gain8_current_ma [dict get $figures gain8_current_ma] ota_current_ma [dict get $figures ota_current_ma] \
            chain_current_ma [dict get $figures current_ma] \
            terms_x8 [dict get $budget terms_x8] terms_x1 [dict get $budget terms_x1]]
    }
    return $predictions
}

# The best point of each x8 candidate, side by side, with its failures and
# the x8 terms at its worst corner
proc sizer::chain_table {chain_result} {
    variable candidates
    set table {}
    dict for {name best} [dict get $chain_result table] {
        set row [dict create label [dict get $candidates $name label]]
        if {$best eq ""} {
            dict set row result "no point reaches a tau of window/x"
            dict set table $name $row
            continue
        }
        dict set row result [expr {[llength [dict get $best fails]] ? "nearest" : "meets every share"}]
        foreach key {x worst_enc_x8_e deficit_pct gap_spread_pct real_gap_spread_pct gain_spread_pct
                peak_ota_ua peak_gain8_ua current_ma channel_current_ma r1x8_ohm} {
            dict set row $key [dict get $best $key]
        }
        dict set row c1x8_pf [expr {[dict get $best c1x8_f]*1e12}]
        dict set row c2x8_pf [expr {[dict get $best c2x8_f]*1e12}]
        set worst ""
        dict for {corner figures} [dict get $best corners] {
            set enc [dict get $figures budget enc_x8_e]
            if {$worst eq "" || $enc > $worst_enc} {
                set worst $corner
                set worst_enc $enc
            }
        }
        dict set row worst_corner $worst
        dict set row terms_x8 [dict get $best corners $worst budget terms_x8]
        dict set row fails [dict get $best fails]
        dict set table $name $row
    }
    dict set table chosen [dict get $chain_result best candidate]
    dict set table chosen_fails [dict get $chain_result best fails]
    return $table
}

# csa sizing

namespace eval sizer {
    variable noise_tables {}
    variable flickers {}
}

# Noise table of a device, read from beside its mos table and kept
proc sizer::noise_table {inputs device} {
    variable noise_tables
    set path [file join [file dirname [dict get $inputs mos $device path]] noise_$device.csv]
    if {![dict exists $noise_tables $path]} {
        dict set noise_tables $path [charz::read_table $path]
    }
    dict get $noise_tables $path
}

# 1/f part and white floor of a device of width W at a corner, kept for the
# next call
proc sizer::flicker {inputs device corner l_um vds_v id_w_ua_um w_um} {
    variable flickers
    set key [list [dict get $inputs mos $device path] $corner $l_um $vds_v [format %.6g $id_w_ua_um] $w_um]
    if {![dict exists $flickers $key]} {
        dict set flickers $key [eqn::device_flicker [noise_table $inputs $device] $corner $l_um $vds_v \
            $id_w_ua_um $w_um]
    }
    dict get $flickers $key
}

# K and slope of a fit with a share of the power
proc sizer::flicker_pair {fit share} {
    list [expr {[dict get $fit k_v2_hz]*$share}] [dict get $fit slope]
}

# Output resistance of the load at a VSD, interpolated in gm/gds between the
# table's drain voltages; below the lowest it is taken as zero, since the
# load is then in triode
proc sizer::load_resistance {inputs corner vsd_v id_w_ua_um current_a} {
    variable template
    set l_um [dict get $template load_l_um]
    set points {0.2 0.5 1.2}
    if {$vsd_v < [lindex $points 0]} {
        return 0.0
    }
    set vsd_v [expr {min($vsd_v, [lindex $points end])}]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        if {$vsd_v <= $high} {
            break
        }
    }
    set gain_low [device $inputs pfet_01v8 $corner $l_um $low $id_w_ua_um gm_gds]
    set gain_high [device $inputs pfet_01v8 $corner $l_um $high $id_w_ua_um gm_gds]
    set gm_id [device $inputs pfet_01v8 $corner $l_um $low $id_w_ua_um gm_id_per_v]
    set gain [expr {$gain_low + ($vsd_v - $low)/($high - $low)*($gain_high - $gain_low)}]
    expr {$gain/($gm_id*$current_a)}
}

# csa reference current from the current row: every other cell's planned
# share comes off first, and the rest must hold with iref at its high end
proc sizer::csa_bias {spec} {
    variable shares
    variable template
    set high [expr {1.0 + [dict get $spec iref_tolerance_pct]/100.0}]
    set left_ma [expr {[dict get $spec idd_max_ma]/$high - [dict get $shares rest_current_ma]}]
    set branches [expr {[dict get $template sink_fingers] + [dict get $template reference_branches]}]
    set ibias_ua [expr {floor($left_ma*1e3/$branches*10.0)/10.0}]
    if {$ibias_ua <= 0} {
        error [format "idd_max_ma: %g mA with iref %g %% high leaves nothing for the csa after %g mA planned for the other cells" \
            [dict get $spec idd_max_ma] [dict get $spec iref_tolerance_pct] [dict get $shares rest_current_ma]]
    }
    return $ibias_ua
}

# tau of the integrators at a corner over tau at tt: res_xhigh_po times MiM,
# as the kit simulates them (no tc1 on the resistor body)
proc sizer::tau_scale {inputs corner} {
    set row [passive $inputs [dict get $corner name] [dict get $corner temp]]
    set nominal [passive $inputs tt 27]
    expr {[dict get $row r_unit_kohm]/[dict get $nominal r_unit_kohm]
        *[dict get $row c_unit_pf]/[dict get $nominal c_unit_pf]}
}

# Least settled share 1 - e^-x over the corners: there calibration picks the
# least Cf, and Cf elsewhere grows with the settled share
proc sizer::least_settled {inputs x_nominal} {
    set least 1.0
    foreach corner [dict get $inputs corners] {
        set x [expr {$x_nominal/[tau_scale $inputs $corner]}]
        set least [expr {min($least, 1.0 - exp(-$x))}]
    }
    return $least
}

# Levels of the input stage at a corner: reset level, floor and room in the
# output's direction of each device
proc sizer::csa_levels {inputs choice corner scale} {
    variable template
    variable input_vds
    dict with template {}
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set ibias [expr {[dict get $choice ibias_ua]*1e-6*$scale}]
    set i_sink [expr {$sink_fingers*$ibias}]
    set i_load [expr {double($load_fingers)/$load_reference_fingers*$ibias}]
    set i_in [expr {$i_sink - $i_load}]
    set device [dict get $choice device]
    set l_in [dict get $choice input_l_um]
    set w_in [expr {[dict get $choice input_fingers]*$input_w_um}]

    set vgs_in [device $inputs $device $name $l_in [dict get $input_vds csa] [expr {$i_in*1e6/$w_in}] vgs_v]
    set gm_id_sink [device $inputs nfet_01v8 $name $sink_l_um 0.5 \
        [expr {$i_sink*1e6/($sink_fingers*$sink_w_um)}] gm_id_per_v]
    set gm_id_cascode [device $inputs nfet_01v8 $name $cascode_l_um 0.5 \
        [expr {$i_load*1e6/($cascode_fingers*$cascode_w_um)}] gm_id_per_v]
    set gm_id_load [device $inputs pfet_01v8 $name $load_l_um 0.5 \
        [expr {$i_load*1e6/($load_fingers*$load_w_um)}] gm_id_per_v]
    set row [passive $inputs $name [dict get $corner temp]]
    set rs [expr {[high_po_ohm $row [dict get $choice sink_res_l_um]]/$sink_res_units}]

    # a saturated device needs about 2/(gm/ID); 50 mV more keeps G0 up
    set margin 0.05
    set reset [expr {$vdd - $vgs_in}]
    set floor [expr {$i_sink*$rs + 2.0/$gm_id_sink + 2.0/$gm_id_cascode + $margin}]
    set top [expr {$vdd - 2.0/$gm_id_load - $margin}]
    # Cf's output plate reset to a fraction of vdd moves the output's start
    if {[dict exists $choice plate_reference] && [dict get $choice plate_reference] > 0} {
        set reset [expr {[dict get $choice plate_reference]*$vdd}]
    }
    dict create reset_v $reset floor_v $floor top_v $top vgs_in_v $vgs_in load_vsd_v [expr {$vdd - $reset}] \
        room_down_v [expr {$reset - $floor}] room_up_v [expr {$top - $reset}] \
        i_sink_a $i_sink i_load_a $i_load i_in_a $i_in rs_ohm $rs c_unit_f [expr {[dict get $row c_unit_pf]*1e-12}]
}

# Room of the csa in the direction of the spec's charge: holes make the
# output fall, electrons make it rise
proc sizer::room {levels polarity} {
    dict get $levels [expr {$polarity eq "holes" ? "room_down_v" : "room_up_v"}]
}

# Cf units that hold full scale in the least room with the MiM at its low end
proc sizer::cf_units {inputs choice spec} {
    set least_room Inf
    foreach corner [dict get $inputs corners] {
        set levels [csa_levels $inputs $choice $corner 1.0]
        set least_room [expr {min($least_room, [room $levels [dict get $spec polarity]])}]
    }
    set c_low Inf
    dict for {key row} [dict get $inputs passives] {
        set c_low [expr {min($c_low, [dict get $row c_unit_pf]*1e-12)}]
    }
    if {$least_room <= 0} {
        return [list Inf $least_room $c_low]
    }
    set units [expr {int(ceil([dict get $spec full_scale_pc]*1e-12/($least_room*$c_low) - 1e-9))}]
    list $units $least_room $c_low
}

# Every figure of the csa at one corner; scale sets iref against nominal
proc sizer::csa_corner {inputs spec choice corner scale x_nominal least_settled} {
    variable template
    variable input_vds
    variable shares
    dict with template {}
    set name [dict get $corner name]
    set temp [dict get $corner temp]
    set levels [csa_levels $inputs $choice $corner $scale]
    dict with levels {}
    set device [dict get $choice device]
    set l_in [dict get $choice input_l_um]
    set w_in [expr {[dict get $choice input_fingers]*$input_w_um}]
    set window [expr {[dict get $spec window_ns]*1e-9}]
    set cd [expr {[dict get $spec cd_pf]*1e-12}]
    set charge [expr {[dict get $spec full_scale_pc]*1e-12}]
    set load [dict get $shares load_f]

    # devices at their bias
    set id_w_in [expr {$i_in_a*1e6/$w_in}]
    set gm_in [expr {[device $inputs $device $name $l_in [dict get $input_vds csa] $id_w_in gm_id_per_v]*$i_in_a}]
    set cgs [expr {[device $inputs $device $name $l_in [dict get $input_vds csa] $id_w_in cgg_w_ff_um]*$w_in*1e-15}]
    set ro_in [expr {[device $inputs $device $name $l_in [dict get $input_vds csa] $id_w_in gm_gds]/$gm_in}]
    set id_w_sink [expr {$i_sink_a*1e6/($sink_fingers*$sink_w_um)}]
    set gm_sink [expr {[device $inputs nfet_01v8 $name $sink_l_um 0.5 $id_w_sink gm_id_per_v]*$i_sink_a}]
    set ro_sink [expr {[device $inputs nfet_01v8 $name $sink_l_um 0.5 $id_w_sink gm_gds]/$gm_sink}]
    set id_w_cascode [expr {$i_load_a*1e6/($cascode_fingers*$cascode_w_um)}]
    set cascode_gain [device $inputs nfet_01v8 $name $cascode_l_um 0.5 $id_w_cascode gm_gds]
    set id_w_load [expr {$i_load_a*1e6/($load_fingers*$load_w_um)}]
    set gm_load [expr {[device $inputs pfet_01v8 $name $load_l_um 0.5 $id_w_load gm_id_per_v]*$i_load_a}]

    # open-loop gain at the reset level, where the load's VSD is the input's
    # VSG, or vdd less the plate's reference
    set ro_load [load_resistance $inputs $name $load_vsd_v $id_w_load $i_load_a]
    if {$ro_load <= 0} {
        set g0 0.0
    } else {
        set sink_out [expr {$ro_sink*(1.0 + $gm_sink*$rs_ohm) + $rs_ohm}]
        set fold [expr {1.0/(1.0/$ro_in + 1.0/$sink_out)}]
        set cascode_out [expr {$cascode_gain*$fold}]
        set g0 [expr {$gm_in/(1.0/$ro_load + 1.0/$cascode_out)}]
    }

    # Cf of the corner, and the Cf that calibration picks for the corner's tau
    set cf_units [dict get $choice cf_units]
    set cf [expr {$cf_units*$c_unit_f}]
    set tau_nominal [expr {$window/$x_nominal}]
    set tau [expr {$tau_nominal*[tau_scale $inputs $corner]}]
    set settled [expr {1.0 - exp(-$window/$tau)}]
    set cf_cal [expr {$cf*$settled/$least_settled}]
    set ct [expr {$cd + $cgs + $cf_cal}]

    # noise at the corner's tau with the calibrated Cf
    set en2 [eqn::en2_thermal $gm_in $temp]
    set sink_share [eqn::sink_share $gm_in $gm_sink $rs_ohm]
    set load_share [eqn::load_share $gm_in $gm_load]
    set at_output [expr {($ct/$cf_cal)**2}]
    set input [eqn::enc_white [expr {$en2*$at_output}] [expr {1.0/$cf_cal}] $tau $window]
    set sink [eqn::enc_white [expr {$en2*$sink_share*$at_output}] [expr {1.0/$cf_cal}] $tau $window]
    set load_term [eqn::enc_white [expr {$en2*$load_share*$at_output}] [expr {1.0/$cf_cal}] $tau $window]
    set leakage [eqn::enc_parallel [eqn::in2_shot [expr {[dict get $spec leakage_na]*1e-9}]] $tau $window]

    # 1/f of the input, sink and load, each referred to the input's gate as
    # its white noise is
    set fit_input [flicker $inputs $device $name $l_in [dict get $input_vds csa] $id_w_in $w_in]
    set fit_sink [flicker $inputs nfet_01v8 $name $sink_l_um 0.5 $id_w_sink [expr {$sink_fingers*$sink_w_um}]]
    set fit_load [flicker $inputs pfet_01v8 $name $load_l_um 0.5 $id_w_load [expr {$load_fingers*$load_w_um}]]
    set pairs [dict create \
        input [flicker_pair $fit_input 1.0] \
        sink [flicker_pair $fit_sink [expr {($gm_sink/(1.0 + $gm_sink*$rs_ohm)/$gm_in)**2}]] \
        load [flicker_pair $fit_load [expr {($gm_load/$gm_in)**2}]]]
    set flicker_terms {}
    dict for {part pair} $pairs {
        dict set flicker_terms $part [eqn::enc_flicker [eqn::scale_flicker $pair $at_output] \
            [expr {1.0/$cf_cal}] $tau $window]
    }

    # the csa noise bench's own case: tau = window/3, the corner's Cf, no leakage
    set bench_tau [expr {$window/3.0}]
    set bench_ct [expr {$cd + $cgs + $cf}]
    set bench_white [eqn::enc_white [expr {$en2*(1.0 + $sink_share + $load_share)*($bench_ct/$cf)**2}] \
        [expr {1.0/$cf}] $bench_tau $window]
    set bench_flicker [eqn::enc_flicker [eqn::scale_flicker [concat {*}[dict values $pairs]] [expr {($bench_ct/$cf)**2}]] \
        [expr {1.0/$cf}] $bench_tau $window]
    set bench [eqn::quadrature $bench_white $bench_flicker]

    # settling, slewing and deficit with the stand-in loads
    set gbp [expr {$gm_in/($cf + $load)}]
    set rise [eqn::rise_tau $cd $cf $gbp]
    set swing [expr {$charge/$cf}]
    # a falling output is pulled down by the sink less the load, a rising one up by the load
    set slew_current [expr {[dict get $spec polarity] eq "holes" ? $i_in_a : $i_load_a}]
    set slew [eqn::slew_time $charge $load $swing $slew_current]
    set slew_loss [expr {$slew < $window ? [eqn::slew_loss $slew $tau $window] : 1.0}]
    set rout [eqn::rout_csa $bench_ct $gm_in $cf]
    set tau_x1 [eqn::tau_lengthened [dict get $shares r1x1_ohm] [dict get $shares c1x1_f] $rout]
    set deficit [expr {$g0 > 0 ? [dict get [eqn::deficit $cd $bench_ct $cf $g0 $gm_in $window \
        [list x1 [list [dict get $shares r1x1_ohm] $tau_x1]]] deficit] : 1.0}]
    set current [expr {$i_sink_a + $reference_branches*[dict get $choice ibias_ua]*1e-6*$scale}]

    dict create \
        temp_c $temp vdd_v [dict get $corner vdd] \
        i_in_ma [expr {$i_in_a*1e3}] idd_ma [expr {$current*1e3}] \
        gm_in_ms [expr {$gm_in*1e3}] cgs_pf [expr {$cgs*1e12}] \
        vgs_in_v $vgs_in_v reset_v $reset_v floor_v $floor_v room_v [room $levels [dict get $spec polarity]] \
        room_charge_pc [expr {[room $levels [dict get $spec polarity]]*$cf*1e12}] \
        cf_pf [expr {$cf*1e12}] cf_cal_pf [expr {$cf_cal*1e12}] ct_pf [expr {$ct*1e12}] \
        tau_ns [expr {$tau*1e9}] x [expr {$window/$tau}] \
        enc_input_e $input enc_sink_e $sink enc_load_e $load_term enc_leakage_e $leakage \
        enc_input_flicker_e [dict get $flicker_terms input] enc_sink_flicker_e [dict get $flicker_terms sink] \
        enc_load_flicker_e [dict get $flicker_terms load] \
        enc_csa_e [eqn::quadrature $input $sink $load_term $leakage {*}[dict values $flicker_terms]] \
        enc_bench_e $bench \
        gm_sink_ms [expr {$gm_sink*1e3}] gm_load_ms [expr {$gm_load*1e3}] sink_rs_ohm $rs_ohm \
        sink_share $sink_share load_share $load_share \
        input_flicker_1hz_v2_hz [lindex [dict get $pairs input] 0] input_flicker_slope [lindex [dict get $pairs input] 1] \
        sink_flicker_1hz_v2_hz [lindex [dict get $pairs sink] 0] sink_flicker_slope [lindex [dict get $pairs sink] 1] \
        load_flicker_1hz_v2_hz [lindex [dict get $pairs load] 0] load_flicker_slope [lindex [dict get $pairs load] 1] \
        g0 $g0 g0_ratio [expr {$g0/[eqn::g0_least $cd $cf]}] \
        gbp_rad_s $gbp gbp_ratio [expr {$gbp/[eqn::gbp_least $cd $cf $tau_nominal]}] \
        rise_ns [expr {$rise*1e9}] slew_ns [expr {$slew*1e9}] \
        slew_loss_pct [expr {100.0*$slew_loss}] slew_inl_pct [expr {100.0*$slew_loss/8.0}] \
        rout_ohm $rout deficit_pct [expr {100.0*$deficit}]
}

# All corners of a choice with its Cf, the worst ENC and what fails
proc sizer::csa_candidate {inputs spec choice {least ""}} {
    variable shares
    variable search
    lassign [cf_units $inputs $choice $spec] units least_room c_low
    # a choice may fix Cf; its units must hold full scale in the least room
    if {[dict exists $choice cf_units]} {
        set held_pc [expr {[dict get $choice cf_units]*$c_low*max(0.0, $least_room)*1e12}]
        if {$held_pc < [dict get $spec full_scale_pc]*(1.0 - 1e-9)} {
            return [dict create choice $choice least_room_v $least_room score Inf fails [list [format \
                "room %.3f V holds %.2f pC in %d Cf units with the MiM at its low end, under %g pC" \
                $least_room $held_pc [dict get $choice cf_units] [dict get $spec full_scale_pc]]]]
        }
        set units [dict get $choice cf_units]
    }
    dict set choice cf_units $units
    set result [dict create choice $choice least_room_v $least_room fails {} score Inf]
    if {$units eq "Inf" || $units > [dict get $search cf_units_most]} {
        dict lappend result fails [format "room %.3f V needs more than %d Cf units" \
            $least_room [dict get $search cf_units_most]]
        return $result
    }
    set x_nominal [dict get $shares x_nominal]
    if {$least eq ""} {
        set least [least_settled $inputs $x_nominal]
    }
    set low [expr {1.0 - [dict get $spec iref_tolerance_pct]/100.0}]
    set enc_share [expr {sqrt(max(0.0, [dict get $spec enc_max_e]**2 - [dict get $shares rest_enc_e]**2))}]
    set worst 0.0
    set limit_names [lmap corner [dict get $inputs limit_corners] {dict get $corner name}]
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        set low_end [csa_corner $inputs $spec $choice $corner $low $x_nominal $least]
        set enc [dict get $low_end enc_csa_e]
        set worst [expr {max($worst, $enc)}]
        dict set result enc_low $name $enc
        set figures [csa_corner $inputs $spec $choice $corner 1.0 $x_nominal $least]
        if {[dict get $figures g0_ratio] < [dict get $shares g0_margin]} {
            dict lappend result fails [format "%s: G0 %.0f is below 100 Cd/Cf" $name [dict get $figures g0]]
        }
        if {[dict get $figures deficit_pct] > [dict get $shares deficit_pct]} {
            dict lappend result fails [format "%s: deficit %.3f %% is above %g %%" $name \
                [dict get $figures deficit_pct] [dict get $shares deficit_pct]]
        }
        if {[dict get $figures slew_inl_pct] > [dict get $shares slew_inl_pct]} {
            dict lappend result fails [format "%s: slewing costs %.3f %%FS of INL, above %g" $name \
                [dict get $figures slew_inl_pct] [dict get $shares slew_inl_pct]]
        }
        if {$name in $limit_names && $enc > $enc_share} {
            dict lappend result fails [format "%s: ENC %.0f e- with iref low is above the csa's share %.0f e-" \
                $name $enc $enc_share]
        }
    }
    dict set result score $worst
    return $result
}

# Best of several candidates: the feasible one of least worst ENC, then of
# least input area
proc sizer::best_candidate {candidates} {
    set best ""
    foreach candidate $candidates {
        if {[llength [dict get $candidate fails]] > 0} {
            continue
        }
        if {$best eq ""} {
            set best $candidate
            continue
        }
        set score [dict get $candidate score]
        set best_score [dict get $best score]
        if {$score < $best_score - 1e-9 || (abs($score - $best_score) <= 1e-9
                && [input_area $candidate] < [input_area $best])} {
            set best $candidate
        }
    }
    return $best
}

proc sizer::input_area {candidate} {
    set choice [dict get $candidate choice]
    expr {[dict get $choice input_fingers]*[dict get $choice input_l_um]}
}

# Candidate with the fewest failures, then the least of a figure; points
# without that figure did not get that far
proc sizer::nearest {points figure} {
    set nearest ""
    foreach point $points {
        if {![dict exists $point $figure]} {
            continue
        }
        set count [llength [dict get $point fails]]
        if {$nearest eq "" || $count < [llength [dict get $nearest fails]]
                || ($count == [llength [dict get $nearest fails]]
                    && [dict get $point $figure] < [dict get $nearest $figure])} {
            set nearest $point
        }
    }
    return $nearest
}

# Device with the most room in the charge's direction over every corner;
# rooms is a dict of device and least room
proc sizer::pick_device {rooms} {
    set best ""
    dict for {device room} $rooms {
        if {$best eq "" || $room > [dict get $rooms $best]} {
            set best $device
        }
    }
    return $best
}

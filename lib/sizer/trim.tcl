# Trims, calibration injection and pedestal DAC

namespace eval sizer {
    # the trims' rules: bits, steps and what else the range must hold
    variable trim {
        bank_bits             4
        bank_step_most_pct    1.4
        bank_switch_w_um      4
        mismatch_pct          0.3
        c2x8_bits             4
        c2x8_range_least_pct  4
        c2x8_step_most_pct    0.5
        c2x8_margin_pct       0.5
        cal_charge_pc         1.0
        cal_pulse_v           0.5
        ped_bits              5
        ped_lsb_most_mv       2.5
        offset_3sigma_mv      10
        pedestals_mv          {x1 {-0.2 14.4} x8 {-24.4 -13.8}}
        temps_c               {-20 27 85}
    }
    # The pedestals are the integrators' at the corners with no signal
    # (doc/runs/integrator_corners.tcl), switch charge alone; the offsets'
    # spread is a stand-in until a Monte Carlo run gives it.
}

# x1 gain before trim at every corner and temperature over the least of
# them: settling, the csa's rise and the integrator's A0, with the real
# resistor (model file tc1) or the simulated one, R1x1 times r1_factor. Cf and C1/C2 are MiM ratios
# that the test pulse through Cinj sees alike, so they do not enter.
proc sizer::x1_gains {inputs csa best window real {r1_factor 1.0}} {
    variable chain
    variable trim
    set r1 [dict get $best r1x1_ohm]
    set c1 [dict get $best c1x1_f]
    set c2 [dict get $best c2x1_f]
    set nominal [passive $inputs tt 27]
    set column [expr {$real ? "r_unit_tc_kohm" : "r_unit_kohm"}]
    set gains {}
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        if {![dict exists $best corners $name budget tau_x1_s]} {
            error "x1 gains: the x8 path has no tau x1 at $name"
        }
        lassign [passive_scales $inputs $corner 0] r_scale c_scale
        set tau [dict get $best corners $name budget tau_x1_s]
        set fixed [expr {$tau - $r1*$r_scale*$c1*$c_scale}]
        set rise [expr {[dict get $csa predictions $name rise_ns]*1e-9}]
        foreach temp [dict get $trim temps_c] {
            set row [passive $inputs $name $temp]
            set r_corner [expr {[dict get $row $column]/[dict get $nominal r_unit_kohm]}]
            set tau_temp [expr {$fixed + $r1_factor*$r1*$r_corner*$c1*$c_scale}]
            dict set gains "$name [charz::key $temp]" [dict get [eqn::gain [dict create cf_f 1 \
                c1_f $c1 c2_f $c2 tau_s $tau_temp window_s $window rise_s $rise \
                a0_integrator [dict get $chain ota_a0]]] gain_v_per_pc]
        }
    }
    return $gains
}

# Spread of a dict of gains, greatest over least less one, with both ends named
proc sizer::spread {gains} {
    if {[dict size $gains] == 0} {
        error "spread: no gains"
    }
    lassign [charz::extremes $gains] least greatest
    dict create least $least greatest $greatest \
        spread [expr {[dict get $gains $greatest]/[dict get $gains $least] - 1.0}]
}

# The common bank on Cf: Cu by the 1/Cf law, so that its largest step (at
# Cf alone) times the codes covers the spread and the mismatch
proc sizer::size_bank {spread_pct cf_f} {
    variable trim
    dict with trim {}
    if {![string is double -strict $spread_pct] || $spread_pct < 0} {
        error "bank: the gain spread must be a number of 0 % or more, not '$spread_pct'"
    }
    set codes [expr {(1 << $bank_bits) - 1}]
    set need_pct [expr {$spread_pct + $mismatch_pct}]
    set step_pct [expr {$need_pct/$codes}]
    if {$step_pct > $bank_step_most_pct} {
        error [format "bank: the gain spreads %.2f %% with %.2f %% of mismatch, and no %d-bit bank with steps of %g %% or less covers more than %.1f %%" \
            $spread_pct $mismatch_pct $bank_bits $bank_step_most_pct [expr {$codes*$bank_step_most_pct}]]
    }
    set cu [expr {$cf_f*$step_pct/100.0}]
    set totals [dict create code_0 $cf_f code_$codes [expr {$cf_f + $codes*$cu}]]
    dict create bits $bank_bits cu_f $cu need_pct $need_pct \
        largest_step_pct [expr {100.0*[dict get [eqn::bank_largest_step $cu $totals] step]}] \
        least_step_pct [expr {100.0*[eqn::bank_step $cu [dict get $totals code_$codes]]}] \
        range_pct [expr {100.0*$codes*$cu/$cf_f}]
}

# The trim on C2x8: centred on the gaps' middle (simulated resistor), its
# range at least the least range and the wider of the two spreads with a
# margin on each side
proc sizer::size_c2x8_trim {gaps real_spread_pct c2x8_f} {
    variable trim
    dict with trim {}
    set ends [spread $gaps]
    set low [dict get $gaps [dict get $ends least]]
    set high [dict get $gaps [dict get $ends greatest]]
    set codes [expr {(1 << $c2x8_bits) - 1}]
    set widest [expr {max(100.0*($high - $low), $real_spread_pct)}]
    set range_pct [expr {max(double($c2x8_range_least_pct), $widest + 2.0*$c2x8_margin_pct)}]
    set step_pct [expr {$range_pct/$codes}]
    if {$step_pct > $c2x8_step_most_pct} {
        error [format "C2x8 trim: a range of %.2f %% needs steps of %.3f %%, above %g %%, with %d bits" \
            $range_pct $step_pct $c2x8_step_most_pct $c2x8_bits]
    }
    # the gain goes as 1/C2x8, so a gap g wants C2x8 (1 + g)
    set middle [expr {($low + $high)/2.0}]
    set fixed [expr {$c2x8_f*(1.0 + $middle - $range_pct/200.0)}]
    dict create bits $c2x8_bits cu_f [expr {$c2x8_f*$step_pct/100.0}] fixed_f $fixed \
        range_pct $range_pct step_pct $step_pct gap_low_pct [expr {100.0*$low}] gap_high_pct [expr {100.0*$high}]
}

# Calibration injection: Cinj for the calibration charge from the pulse
proc sizer::size_injection {} {
    variable trim
    variable chain
    set unit [expr {[dict get $chain cap_unit_pf]*1e-12}]
    set cinj [expr {[dict get $trim cal_charge_pc]*1e-12/[dict get $trim cal_pulse_v]}]
    set units [expr {max(1, int(round($cinj/$unit)))}]
    dict create units $units cinj_f [expr {$units*$unit}] \
        charge_pc [expr {$units*$unit*[dict get $trim cal_pulse_v]*1e12}]
}

# Pedestal DAC of one output: its range must hold the pedestals' spread and
# the offsets; the LSB is the largest the spec allows
proc sizer::size_pedestal {values_mv} {
    variable trim
    dict with trim {}
    if {[llength $values_mv] == 0} {
        error "pedestal DAC: no pedestals"
    }
    foreach value $values_mv {
        if {![string is double -strict $value]} {
            error "pedestal DAC: pedestal '$value' is not a number"
        }
    }
    set low [tcl::mathfunc::min {*}$values_mv]
    set high [tcl::mathfunc::max {*}$values_mv]
    set need [expr {$high - $low + 2.0*$offset_3sigma_mv}]
    set codes [expr {(1 << $ped_bits) - 1}]
    if {$need > $codes*$ped_lsb_most_mv} {
        error [format "pedestal DAC: %.1f mV to cover, beyond %d bits of %g mV" $need $ped_bits $ped_lsb_most_mv]
    }
    dict create bits $ped_bits lsb_mv $ped_lsb_most_mv range_mv [expr {$codes*$ped_lsb_most_mv}] need_mv $need \
        low_mv $low high_mv $high
}

# Every trim of the channel from the csa and the chosen x8 path
proc sizer::size_trims {inputs spec csa chain_result} {
    variable trim
    set pedestals [dict get $trim pedestals_mv]
    set window [expr {[dict get $spec window_ns]*1e-9}]
    set best [dict get $chain_result best]
    set cf [expr {[dict get $csa predictions tt cf_pf]*1e-12}]
    set real [spread [x1_gains $inputs $csa $best $window 1]]
    set simulated [spread [x1_gains $inputs $csa $best $window 0]]
    set bank [size_bank [expr {100.0*[dict get $real spread]}] $cf]
    dict set bank real_spread_pct [expr {100.0*[dict get $real spread]}]
    dict set bank real_least [format "%s at %s C" {*}[dict get $real least]]
    dict set bank real_greatest [format "%s at %s C" {*}[dict get $real greatest]]
    dict set bank simulated_spread_pct [expr {100.0*[dict get $simulated spread]}]
    set gaps {}
    dict for {name figures} [dict get $best corners] {
        dict set gaps $name [dict get $figures gap]
    }
    set c2x8 [size_c2x8_trim $gaps [dict get $best real_gap_spread_pct] [dict get $best c2x8_f]]
    dict create bank $bank c2x8_trim $c2x8 injection [size_injection] \
        pedestal_x1 [size_pedestal [dict get $pedestals x1]] \
        pedestal_x8 [size_pedestal [dict get $pedestals x8]]
}

# Gain error at a code, for a gain over the target before trim
proc sizer::trimmed_error {ratio code cu_over_cf} {
    expr {$ratio/(1.0 + $code*$cu_over_cf) - 1.0}
}

# Code of least error that the calibration picks for a gain over the target,
# the bank adding Cf in steps of Cu
proc sizer::calibrate {ratio cu_over_cf bits} {
    set best 0
    set best_error ""
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set error [trimmed_error $ratio $code $cu_over_cf]
        if {$best_error eq "" || abs($error) < abs($best_error)} {
            set best $code
            set best_error $error
        }
    }
    list $best $best_error
}

# Figures that the specification's planted faults move, at every corner with
# the simulated resistor, as the sign-off's benches see them: the trimmed x1
# gain with R1x1 doubled and with bit 0 of the chosen code cleared, and the
# input device's gm with its bias mirror cut to a quarter
proc sizer::fault_figures {inputs spec csa chain_result trims} {
    set best [dict get $chain_result best]
    set window [expr {[dict get $spec window_ns]*1e-9}]
    set bank [dict get $trims bank]
    set cu_over_cf [expr {[dict get $bank largest_step_pct]/100.0}]
    set bits [dict get $bank bits]
    set gains [x1_gains $inputs $csa $best $window 0]
    set doubled [x1_gains $inputs $csa $best $window 0 2.0]
    set target [dict get $gains [dict get [spread $gains] least]]
    set csa_choice [dict get $csa choice]
    variable template
    set width [expr {[dict get $csa_choice input_fingers]*[dict get $template input_w_um]}]
    set figures {}
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        set key "$name [charz::key [dict get $corner temp]]"
        lassign [calibrate [expr {[dict get $gains $key]/$target}] $cu_over_cf $bits] code error
        set cleared [expr {$code & ~1}]
        set cleared_error [trimmed_error [expr {[dict get $gains $key]/$target}] $cleared $cu_over_cf]
        lassign [calibrate [expr {[dict get $doubled $key]/$target}] $cu_over_cf $bits] -> doubled_error

        # gm of the input device at a quarter of its current
        set p [dict get $csa predictions $name]
        set i_in [expr {[dict get $p i_in_ma]*1e-3}]
        set l_um [dict get $csa_choice input_l_um]
        set device [dict get $csa_choice device]
        set gm_quarter [expr {[device $inputs $device $name $l_um 0.5 [expr {$i_in/4.0*1e6/$width}] gm_id_per_v]
            *$i_in/4.0}]
        set gm [expr {[dict get $p gm_in_ms]*1e-3}]
        set enc_csa [dict get $p enc_csa_e]
        set enc_x8 [dict get $best corners $name budget enc_x8_e]
        dict set figures $name [dict create code $code trimmed_error_pct [expr {100.0*$error}] \
            bit0_cleared_error_pct [expr {100.0*$cleared_error}] \
            r1_doubled_error_pct [expr {100.0*$doubled_error}] \
            gm_quarter_ms [expr {$gm_quarter*1e3}] \
            enc_x8_quarter_e [expr {sqrt($enc_x8**2 + $enc_csa**2*($gm/$gm_quarter - 1.0))}] \
            deficit_quarter_pct [expr {[dict get $p deficit_pct]*$gm/$gm_quarter}]]
    }
    return $figures
}

# Sizes of the bank for the netlister: Cu as one square MiM unit
proc sizer::gain_trim_sizes {trims} {
    variable trim
    set bank [dict get $trims bank]
    dict create bits [dict get $bank bits] \
        unit_w_um [format %.2f [netlist::mim_side_um [expr {[dict get $bank cu_f]*1e12}]]] \
        switch_w_um [dict get $trim bank_switch_w_um]
}

# Sizes of the bias cell: the whole unit counts of least ratio error that
# turn iref into ibias, then the fewest units
proc sizer::bias_sizes {spec ibias_ua} {
    set target [expr {$ibias_ua/[dict get $spec iref_ua]}]
    set best ""
    for {set reference 4} {$reference <= 40} {incr reference} {
        set line [expr {int(round($reference*$target))}]
        if {$line < 4 || $line > 60} {
            continue
        }
        set error [expr {abs(double($line)/$reference/$target - 1.0)}]
        if {$best eq "" || $error < [lindex $best 0] - 1e-12} {
            set best [list $error $reference $line]
        }
    }
    if {$best eq "" || [lindex $best 0] > 0.005} {
        error [format "bias: no whole ratio of 4 to 40 units within 0.5 %% turns %g uA into %g uA" \
            [dict get $spec iref_ua] $ibias_ua]
    }
    lassign $best -> reference line
    dict create iref_ua [dict get $spec iref_ua] ibias_ua $ibias_ua reference_units $reference \
        branch_units [expr {max(1, $reference/5)}] line_units $line
}

# Sizes of the injection for the netlister, in the integrators' MiM unit
proc sizer::cal_inj_sizes {trims} {
    variable chain
    variable trim
    dict create cinj_units [dict get $trims injection units] \
        unit_w_um [format %.2f [netlist::mim_side_um [dict get $chain cap_unit_pf]]] \
        switch_w_um [dict get $trim bank_switch_w_um]
}

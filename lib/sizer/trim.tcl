# Trims, calibration injection and pedestal DAC

namespace eval sizer {
    # the trims' rules: bits, steps and what else the range must hold
    variable trim {
        bank_bits             4
        bank_step_most_pct    1.4
        bank_switch_w_um      4
        mismatch_pct          0.3
        x8_bits               4
        x8_range_least_pct    4
        x8_step_most_pct      0.5
        x8_margin_pct         0.5
        x8_switch_w_um        1
        mim_side_least_um     2
        cal_charge_pc         1.0
        cal_pulse_v           0.5
        ped_bits              5
        ped_lsb_most_mv       2.5
        ped_sigmas            3
        ped_target_v          {x1 0.5 x8 1.3}
        ped_long_l_um         35
        ped_string_units      {12 40}
        ped_switch_w_um       0.42
        ped_filter_fingers    32
        ped_filter_w_um       10
        ped_filter_l_um       8
        temps_c               {-20 27 85}
    }
    # The x8 trim adds to gain8's Cin rather than to C2x8: a step of 0.5 %
    # of C2x8 (1.4 pF) is below the least MiM that the kit's generator
    # draws (2 x 2 um), and 0.5 % of Cin (4 pF) is not.
    variable dacs_cache {}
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

# The x8 trim on gain8's Cin: its range at least the least range and the
# wider of the two gap spreads with a margin each side, centred on the gaps'
# middle (simulated resistor). The gain goes as Cin/Cfb, so a gap g wants
# the gain 1 - g: code 0 gives the lowest gain and Cfb is widened for it.
proc sizer::size_x8_trim {gaps real_spread_pct cin_f cfb_f} {
    variable trim
    dict with trim {}
    set ends [spread $gaps]
    set low [dict get $gaps [dict get $ends least]]
    set high [dict get $gaps [dict get $ends greatest]]
    set codes [expr {(1 << $x8_bits) - 1}]
    set widest [expr {max(100.0*($high - $low), $real_spread_pct)}]
    set range_pct [expr {max(double($x8_range_least_pct), $widest + 2.0*$x8_margin_pct)}]
    set step_pct [expr {$range_pct/$codes}]
    if {$step_pct > $x8_step_most_pct} {
        error [format "x8 trim: a range of %.2f %% needs steps of %.3f %%, above %g %%, with %d bits" \
            $range_pct $step_pct $x8_step_most_pct $x8_bits]
    }
    set cu [expr {$cin_f*$step_pct/100.0}]
    set least_f [expr {[netlist::mim_pf $mim_side_least_um]*1e-12}]
    if {$cu < $least_f} {
        error [format "x8 trim: a step of %.3f %% of Cin is %.2f fF, below the least MiM of %.2f fF" \
            $step_pct [expr {$cu*1e15}] [expr {$least_f*1e15}]]
    }
    set middle [expr {($low + $high)/2.0}]
    set lowest [expr {1.0 - $middle - $range_pct/200.0}]
    dict create bits $x8_bits cu_f $cu cfb_f [expr {$cfb_f/$lowest}] \
        range_pct $range_pct step_pct $step_pct gap_low_pct [expr {100.0*$low}] gap_high_pct [expr {100.0*$high}] \
        gain_code_0 $lowest gain_code_$codes [expr {$lowest*(1.0 + $codes*$cu/$cin_f)}]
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

# Pedestal range of one integrator in mV: the corners' levels and the
# Monte Carlo's sigmas on each side
proc sizer::pedestal_range {inputs cell} {
    variable trim
    set table [dict get $inputs pedestals $cell]
    set levels [lmap corner [dict get $inputs corners] {
        dict get $table [dict get $corner name] pedestal_mv
    }]
    set margin [expr {[dict get $trim ped_sigmas]*[dict get $table tt_mismatch sigma_mv]}]
    list [expr {[tcl::mathfunc::min {*}$levels] - $margin}] [expr {[tcl::mathfunc::max {*}$levels] + $margin}]
}

# String of the pedestal DAC: bottom and top of long res_xhigh_po units
# around 2^bits - 1 short ones, whose tap window holds the reference that
# cancels the pedestal at every supply. The target scales with the supply,
# as the string does; the LSB is the most allowed at the highest supply.
proc sizer::pedestal_string {low_mv high_mv target_v vdd_v vdd_least_v vdd_most_v} {
    variable trim
    dict with trim {}
    foreach {name value} [list low $low_mv high $high_mv target $target_v] {
        if {![string is double -strict $value]} {
            error "pedestal DAC: $name '$value' is not a number"
        }
    }
    if {$high_mv < $low_mv} {
        error "pedestal DAC: the pedestals' high end $high_mv mV is below their low end $low_mv mV"
    }
    set codes [expr {(1 << $ped_bits) - 1}]
    set long_kohm [netlist::xhigh_kohm $ped_long_l_um]
    set fraction [expr {$ped_lsb_most_mv*1e-3/$vdd_most_v}]
    set middle [expr {$target_v/$vdd_v - ($low_mv + $high_mv)/2e3/$vdd_v}]

    # short unit at or below the LSB, then the long units of least error
    lassign $ped_string_units least most
    set best ""
    for {set total $least} {$total <= $most} {incr total} {
        set short_kohm [expr {$fraction*$total*$long_kohm/(1.0 - $codes*$fraction)}]
        set unit_l [expr {floor(100.0*[netlist::xhigh_l_um $short_kohm])/100.0}]
        set short_kohm [netlist::xhigh_kohm $unit_l]
        set string_kohm [expr {$total*$long_kohm + $codes*$short_kohm}]
        for {set bottom 1} {$bottom < $total} {incr bottom} {
            set center [expr {($bottom*$long_kohm + $codes*$short_kohm/2.0)/$string_kohm}]
            set error [expr {abs($center - $middle)}]
            if {$best eq "" || $error < [dict get $best error] - 1e-12} {
                set best [dict create error $error bottom_units $bottom top_units [expr {$total - $bottom}] \
                    unit_l_um $unit_l string_kohm $string_kohm short_kohm $short_kohm]
            }
        }
    }
    dict with best {}

    # the window must hold the reference at both ends of the supply
    set step [expr {$short_kohm/$string_kohm}]
    set first [expr {$bottom_units*$long_kohm/$string_kohm}]
    foreach vdd [list $vdd_least_v $vdd_v $vdd_most_v] {
        set want_low [expr {($target_v/$vdd_v - $high_mv*1e-3/$vdd)*$vdd}]
        set want_high [expr {($target_v/$vdd_v - $low_mv*1e-3/$vdd)*$vdd}]
        set window_low [expr {$first*$vdd}]
        set window_high [expr {($first + $codes*$step)*$vdd}]
        if {$window_low > $want_low + 1e-9 || $window_high < $want_high - 1e-9} {
            error [format "pedestal DAC: %.1f mV of pedestals (%.1f to %.1f mV) need a reference of %.4f to %.4f V at %g V, beyond %d bits of %.2f mV (%.4f to %.4f V)" \
                [expr {$high_mv - $low_mv}] $low_mv $high_mv $want_low $want_high $vdd $ped_bits \
                [expr {$step*$vdd*1e3}] $window_low $window_high]
        }
    }
    dict create bits $ped_bits unit_l_um $unit_l_um long_l_um $ped_long_l_um \
        bottom_units $bottom_units top_units $top_units string_kohm $string_kohm \
        lsb_mv [expr {$step*$vdd_v*1e3}] lsb_most_mv [expr {$step*$vdd_most_v*1e3}] \
        range_mv [expr {$codes*$step*$vdd_v*1e3}] need_mv [expr {$high_mv - $low_mv}] \
        low_mv $low_mv high_mv $high_mv target_v $target_v \
        ref_code_0_v [expr {$first*$vdd_v}] ref_code_${codes}_v [expr {($first + $codes*$step)*$vdd_v}] \
        middle_fraction [expr {$first + $codes*$step/2.0}]
}

# Pedestal DAC of one output with its noise and current at every corner:
# the string's resistance at the middle code and the filter's gate capacitance
proc sizer::pedestal_dac {inputs spec output} {
    variable trim
    set vdds [lmap corner [dict get $inputs corners] {dict get $corner vdd}]
    lassign [pedestal_range $inputs integrator_$output] low high
    set dac [pedestal_string $low $high [dict get $trim ped_target_v $output] [dict get $spec vdd_v] \
        [tcl::mathfunc::min {*}$vdds] [tcl::mathfunc::max {*}$vdds]]
    set middle [dict get $dac middle_fraction]
    set device [expr {$middle < 0.5 ? "pfet_01v8" : "nfet_01v8"}]
    set area [expr {[dict get $trim ped_filter_fingers]*[dict get $trim ped_filter_w_um]}]
    set predictions {}
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        lassign [passive_scales $inputs $corner 0] r_scale
        set string_ohm [expr {[dict get $dac string_kohm]*1e3*$r_scale}]
        set drive [expr {$device eq "nfet_01v8" ? $middle*$vdd : (1.0 - $middle)*$vdd}]
        set filter [expr {[charz::lookup [dict get $inputs mos $device] $name [dict get $trim ped_filter_l_um] 0.5 \
            vgs_v $drive cgg_w_ff_um]*$area*1e-15}]
        dict set predictions $name [dict create resistance_kohm [expr {$middle*(1.0 - $middle)*$string_ohm*1e-3}] \
            filter_pf [expr {$filter*1e12}] current_ua [expr {$vdd/$string_ohm*1e6}] ref_v [expr {$middle*$vdd}]]
    }
    dict set dac filter_device $device
    dict set dac predictions $predictions
    return $dac
}

# Both pedestal DACs, sized once for the pedestal table and the supply
proc sizer::pedestal_dacs {inputs spec} {
    variable dacs_cache
    set key [list [dict get $inputs pedestals] [dict get $spec vdd_v] [dict get $inputs corners]]
    if {![dict exists $dacs_cache $key]} {
        set dacs_cache [dict create $key [dict create x1 [pedestal_dac $inputs $spec x1] \
            x8 [pedestal_dac $inputs $spec x8]]]
    }
    dict get $dacs_cache $key
}

# Every trim of the channel from the csa and the chosen x8 path, and the
# channel's current with the DACs' strings
proc sizer::size_trims {inputs spec csa chain_result} {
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
    set x8 [size_x8_trim $gaps [dict get $best real_gap_spread_pct] [dict get $best cin8_f] [dict get $best cfb8_f]]
    set dacs [pedestal_dacs $inputs $spec]

    # the strings draw most at the highest supply and the lowest resistor
    set dac_ma 0.0
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        set dac_ma [expr {max($dac_ma, ([dict get $dacs x1 predictions $name current_ua]
            + [dict get $dacs x8 predictions $name current_ua])*1e-3)}]
    }
    set current_ma [expr {[dict get $best channel_current_ma] + $dac_ma}]
    if {$current_ma > [dict get $spec idd_max_ma]} {
        error [format "the channel draws %.4f mA with iref %g %% high and the pedestal DACs' %.4f mA, above %g mA" \
            $current_ma [dict get $spec iref_tolerance_pct] $dac_ma [dict get $spec idd_max_ma]]
    }
    dict create bank $bank x8_trim $x8 injection [size_injection] \
        pedestal_x1 [dict get $dacs x1] pedestal_x8 [dict get $dacs x8] \
        current [dict create chain_ma [dict get $best channel_current_ma] dac_ma $dac_ma channel_ma $current_ma]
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

# Sizes of gain8's x8 trim and its widened Cfb for the netlister
proc sizer::gain8_trim_sizes {trims} {
    variable trim
    set x8 [dict get $trims x8_trim]
    dict create cfb_w_um [format %.2f [netlist::mim_side_um [expr {[dict get $x8 cfb_f]*1e12}]]] \
        trim_bits [dict get $x8 bits] \
        trim_w_um [format %.2f [netlist::mim_side_um [expr {[dict get $x8 cu_f]*1e12}]]] \
        trim_switch_w_um [dict get $trim x8_switch_w_um]
}

# Sizes of one output's pedestal DAC for the netlister
proc sizer::ped_trim_sizes {trims output} {
    variable trim
    set dac [dict get $trims pedestal_$output]
    dict create bits [dict get $dac bits] unit_l_um [dict get $dac unit_l_um] \
        long_l_um [dict get $dac long_l_um] bottom_units [dict get $dac bottom_units] \
        top_units [dict get $dac top_units] switch_w_um [dict get $trim ped_switch_w_um] \
        filter_fingers [dict get $trim ped_filter_fingers] filter_w_um [dict get $trim ped_filter_w_um] \
        filter_l_um [dict get $trim ped_filter_l_um]
}

# Sizes of the injection for the netlister, in the integrators' MiM unit
proc sizer::cal_inj_sizes {trims} {
    variable chain
    variable trim
    dict create cinj_units [dict get $trims injection units] \
        unit_w_um [format %.2f [netlist::mim_side_um [dict get $chain cap_unit_pf]]] \
        switch_w_um [dict get $trim bank_switch_w_um]
}

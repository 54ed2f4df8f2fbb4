# Sizing run and its file

namespace eval sizer {}

# Size the csa: the device, then the search over length, width and sink drop;
# with nearest set, the nearest candidate stands in when none meets the spec
proc sizer::size_csa {inputs spec {nearest 0}} {
    variable search
    variable shares
    variable template
    set ibias_ua [csa_bias $spec]
    set polarity [dict get $spec polarity]
    puts "sizer: csa reference $ibias_ua uA from idd_max_ma [dict get $spec idd_max_ma] with iref [dict get $spec iref_tolerance_pct] % high"

    # device with the most room at a middle size
    set rooms {}
    foreach device [dict get $search devices] {
        set middle [dict create device $device input_l_um 0.6 input_fingers 100 sink_res_l_um 11 \
            ibias_ua $ibias_ua]
        set least Inf
        foreach corner [dict get $inputs corners] {
            set least [expr {min($least, [room [csa_levels $inputs $middle $corner 1.0] $polarity])}]
        }
        dict set rooms $device $least
        puts [format "sizer: %s has %.3f V of room for %s at worst" $device $least $polarity]
    }
    set device [pick_device $rooms]
    if {$polarity ne "holes"} {
        error "polarity: $polarity makes the csa output rise, and the csa template draws a falling output only"
    }

    # search every length, width and sink resistor; the other device is
    # studied with the charge that makes its output move its own way
    set other_spec [dict replace $spec polarity [expr {$polarity eq "holes" ? "electrons" : "holes"}]]
    set least [least_settled $inputs [dict get $shares x_nominal]]
    set candidates {}
    set study {}
    foreach candidate_device [dict get $search devices] {
        foreach l_um [dict get $search input_l_um] {
            foreach fingers [dict get $search input_fingers] {
                foreach res_l [dict get $search sink_res_l_um] {
                    set choice [dict create device $candidate_device input_l_um $l_um input_fingers $fingers \
                        sink_res_l_um $res_l ibias_ua $ibias_ua]
                    if {[dict get $template plate_reference] > 0} {
                        dict set choice plate_reference [dict get $template plate_reference]
                    }
                    if {$candidate_device eq $device} {
                        set candidate [csa_candidate $inputs $spec $choice $least]
                        lappend candidates $candidate
                    } else {
                        set candidate [csa_candidate $inputs $other_spec $choice $least]
                    }
                    lappend study $candidate
                }
            }
        }
    }
    puts "sizer: [llength $study] csa candidates evaluated"
    set best [best_candidate $candidates]
    set fails {}
    if {$best eq "" && $nearest} {
        set best [nearest $candidates score]
        set fails [dict get $best fails]
    }
    if {$best eq ""} {
        set least [nearest $candidates score]
        set choice [dict get $least choice]
        error [format "no csa size meets the spec (enc_max_e %s, idd_max_ma %s); the nearest, L %g um and %d fingers, fails: %s" \
            [dict get $spec enc_max_e] [dict get $spec idd_max_ma] [dict get $choice input_l_um] \
            [dict get $choice input_fingers] [join [lrange [dict get $least fails] 0 2] {; }]]
    }
    set choice [dict get $best choice]
    puts [format "sizer: csa input %s, L %g um, %d fingers of %g um, sink resistor units of %g um, %d Cf units" \
        [dict get $choice device] [dict get $choice input_l_um] [dict get $choice input_fingers] \
        [dict get $template input_w_um] [dict get $choice sink_res_l_um] [dict get $choice cf_units]]
    dict create choice $choice rooms $rooms study $study fails $fails \
        predictions [csa_predictions $inputs $spec $choice]
}

# Figures of the chosen csa at every corner: at nominal iref, the current at
# iref high, ENC at iref low and ENC at each x of the study
proc sizer::csa_predictions {inputs spec choice} {
    variable shares
    set x_nominal [dict get $shares x_nominal]
    set high [expr {1.0 + [dict get $spec iref_tolerance_pct]/100.0}]
    set low [expr {1.0 - [dict get $spec iref_tolerance_pct]/100.0}]
    set least [least_settled $inputs $x_nominal]
    set least_at {}
    foreach x [dict get $shares x_study] {
        dict set least_at $x [least_settled $inputs $x]
    }
    set predictions {}
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        set figures [csa_corner $inputs $spec $choice $corner 1.0 $x_nominal $least]
        dict set figures idd_iref_high_ma [dict get [csa_corner $inputs $spec $choice $corner $high $x_nominal $least] idd_ma]
        dict set figures enc_csa_iref_low_e [dict get [csa_corner $inputs $spec $choice $corner $low $x_nominal $least] enc_csa_e]
        foreach x [dict get $shares x_study] {
            set at_x [csa_corner $inputs $spec $choice $corner 1.0 $x [dict get $least_at $x]]
            dict set figures enc_csa_x${x}_e [dict get $at_x enc_csa_e]
            dict set figures cf_cal_x${x}_pf [dict get $at_x cf_cal_pf]
        }
        dict set predictions $name $figures
    }
    return $predictions
}

# Sizes of the csa for the netlist and layout
proc sizer::csa_sizes {choice} {
    variable template
    dict create \
        input_device [dict get $choice device] input_fingers [dict get $choice input_fingers] \
        input_w_um [dict get $template input_w_um] input_l_um [dict get $choice input_l_um] \
        sink_fingers [dict get $template sink_fingers] sink_w_um [dict get $template sink_w_um] \
        sink_l_um [dict get $template sink_l_um] \
        sink_res_units [dict get $template sink_res_units] sink_res_l_um [dict get $choice sink_res_l_um] \
        cascode_fingers [dict get $template cascode_fingers] cascode_w_um [dict get $template cascode_w_um] \
        cascode_l_um [dict get $template cascode_l_um] \
        load_fingers [dict get $template load_fingers] load_w_um [dict get $template load_w_um] \
        load_l_um [dict get $template load_l_um] load_reference_fingers [dict get $template load_reference_fingers] \
        cf_units [dict get $choice cf_units] cf_w_um [dict get $template cf_w_um] cf_l_um [dict get $template cf_l_um] \
        ibias_ua [dict get $choice ibias_ua]
}

# A value that is a dict of named figures rather than a phrase or a list
proc sizer::is_record {value} {
    if {[catch {llength $value} count] || $count < 2 || $count % 2 != 0} {
        return 0
    }
    foreach {key -} $value {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $key]} {
            return 0
        }
    }
    return 1
}

# Format a nested dict of figures, one key a line
proc sizer::format_dict {values indent} {
    set lines {}
    dict for {key value} $values {
        if {[string is double -strict $value]} {
            lappend lines "$indent[format %-22s $key] [format %.5g $value]"
        } elseif {[is_record $value]} {
            lappend lines "$indent$key \{" {*}[format_dict $value "$indent    "] "$indent\}"
        } else {
            lappend lines "$indent[format %-22s $key] [list $value]"
        }
    }
    return $lines
}

# Write sizing/channel.tcl: the sizes and the predictions, as a dict literal
proc sizer::write_sizing {path spec spec_path result chain_result trims faults} {
    set csa [dict create sizes [csa_sizes [dict get $result choice]] \
        predictions [dict get $result predictions]]
    set lines [list "# Sizes and predictions of the channel" \
        "# generated by `tclsh bin/bookend size $spec_path`; do not edit" \
        "# predictions at every corner and crossing, iref nominal unless named" \
        "csa \{" {*}[format_dict $csa "    "] "\}"]
    set sizes [chain_sizes $chain_result [dict get $result choice]]
    set gain8 [dict merge [dict get $sizes gain8] [gain8_trim_sizes $trims]]
    lappend lines "gain8 \{" {*}[format_dict [dict create sizes $gain8] "    "] "\}"
    foreach output {x1 x8} {
        lappend lines "integrator_$output \{" \
            {*}[format_dict [dict create sizes [dict get $sizes integrator_$output]] "    "] "\}"
    }
    set record [dict create x8_path [chain_table $chain_result]]
    if {[dict exists $chain_result levers]} {
        dict set record levers [dict get $chain_result levers]
    }
    dict set record predictions [chain_predictions $chain_result]
    lappend lines "chain \{" {*}[format_dict $record "    "] "\}"
    lappend lines "gain_trim \{" {*}[format_dict [dict create sizes [gain_trim_sizes $trims]] "    "] "\}"
    lappend lines "cal_inj \{" {*}[format_dict [dict create sizes [cal_inj_sizes $trims]] "    "] "\}"
    foreach output {x1 x8} {
        lappend lines "ped_trim_$output \{" \
            {*}[format_dict [dict create sizes [ped_trim_sizes $trims $output]] "    "] "\}"
    }
    lappend lines "bias \{" {*}[format_dict [dict create sizes [bias_sizes $spec \
        [dict get $result choice ibias_ua]]] "    "] "\}"
    lappend lines "input_devices \{" {*}[format_dict [input_devices $result $gain8] "    "] "\}"
    lappend lines "trims \{" {*}[format_dict [trim_record $trims] "    "] "\}"
    lappend lines "faults \{" {*}[format_dict [dict create predictions $faults] "    "] "\}"
    file mkdir [file dirname $path]
    charz::write_file $path [join $lines \n]\n
    puts "sizer: wrote $path"
}

# Trims with capacitances in pF, as the sizing file writes them
proc sizer::trim_record {trims} {
    dict for {name trim} $trims {
        dict for {key value} $trim {
            if {[string match *_f $key]} {
                dict unset trim $key
                dict set trim [string range $key 0 end-2]_pf [expr {$value*1e12}]
            }
        }
        dict set trims $name $trim
    }
    return $trims
}

# The csa's and gain8's input devices at their sized bias, for the
# lone-device gm check: the mirrored current and the tables' drain voltage
proc sizer::input_devices {csa gain8} {
    variable input_vds
    variable template
    variable chain
    set choice [dict get $csa choice]
    dict create \
        csa [dict create device [dict get $choice device] w_um [dict get $template input_w_um] \
            l_um [dict get $choice input_l_um] m [dict get $choice input_fingers] \
            id_ma [dict get $csa predictions tt i_in_ma] vds_v [dict get $input_vds csa]] \
        gain8 [dict create device [dict get $chain gain8_device] w_um [dict get $netlist::gain8_fixed input_w_um] \
            l_um [dict get $gain8 input_l_um] m [dict get $gain8 input_fingers] \
            id_ma [expr {[dict get $gain8 current_ratio]*[dict get $gain8 ibias_ua]*1e-3}] \
            vds_v [dict get $input_vds gain8]]
}

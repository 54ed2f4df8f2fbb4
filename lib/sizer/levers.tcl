# Levers on the x8 ENC

namespace eval sizer {
    # Each lever sizes the csa and the x8 path again with some of the
    # sizer's settings changed; a setting is a namespace variable, a key
    # and a value. The label and cost stay here, since the sizing file
    # writes a string of an even count of words as a record. The plate reference's value auto takes the least top of
    # the csa's output range over the corners, as a fraction of vdd.
    variable levers {
        current_split {
            label "ibias 10.0 uA: the csa's input 54 uA lower, gain8 at 0.17 mA"
            cost "the csa's input term rises as its gm falls"
            settings {{shares rest_current_ma 0.3105} {chain gain8_current_ma 0.17}}
        }
        gain8_cin {
            label "gain8's Cin up to 7 pF, the csa sized again for a 9 pF load"
            cost "the csa slews longer, so its sink and Cf grow to keep the slew INL share"
            settings {{shares load_f 9e-12} {chain gain8_cin_choices {5 6 7}}}
        }
        plate_reset {
            label "Cf's output plate reset to a reference near the top of the output range"
            cost "three switches, a release edge for gain8, 18 uA for the reference, and G0 at the top of the swing"
            settings {{template plate_reference auto} {shares rest_current_ma 0.268}}
        }
    }
}

# Least top of the csa's output range over the corners, over vdd, for the
# csa as sized
proc sizer::plate_fraction {inputs choice} {
    set least Inf
    foreach corner [dict get $inputs corners] {
        set levels [csa_levels $inputs $choice $corner 1.0]
        set least [expr {min($least, [dict get $levels top_v]/[dict get $corner vdd])}]
    }
    expr {floor($least*1000.0)/1000.0}
}

# Set one lever's settings; the values they replace are returned
proc sizer::apply_lever {inputs name sized_choice} {
    variable levers
    if {![dict exists $levers $name]} {
        error "no lever named $name (levers: [join [dict keys $levers] {, }])"
    }
    set saved {}
    foreach setting [dict get $levers $name settings] {
        lassign $setting variable key value
        upvar 0 ::sizer::$variable values
        dict set saved $variable $key [dict get $values $key]
        if {$value eq "auto"} {
            set value [plate_fraction $inputs $sized_choice]
        }
        dict set values $key $value
    }
    return $saved
}

# Put back the settings that apply_lever replaced
proc sizer::restore_settings {saved} {
    dict for {variable keys} $saved {
        upvar 0 ::sizer::$variable values
        dict for {key value} $keys {
            dict set values $key $value
        }
    }
}

# Size the csa and the x8 path with one lever's settings, and put the
# settings back; a part that meets no share gives its nearest point
proc sizer::lever_point {inputs spec name sized_choice} {
    variable levers
    set lever [dict get $levers $name]
    set saved [apply_lever $inputs $name $sized_choice]
    set status [catch {
        set csa [size_csa $inputs $spec 1]
        set chain_result [size_chain $inputs $spec $csa]
    } message options]
    restore_settings $saved
    if {$status} {
        return -options $options $message
    }
    set best [dict get $chain_result best]
    set row [dict create settings [dict get $lever settings] cf_units [dict get $csa choice cf_units] \
        csa_fails [dict get $csa fails] candidate [dict get $best candidate] x [dict get $best x] \
        gain8 [dict get $chain_result gain8] worst_enc_x8_e [dict get $best worst_enc_x8_e] \
        channel_current_ma [dict get $best channel_current_ma] fails [dict get $best fails]]
    if {[dict exists $csa choice plate_reference]} {
        dict set row plate_reference [dict get $csa choice plate_reference]
    }
    set deficit 0.0
    dict for {corner figures} [dict get $best corners] {
        dict set row enc_x8_e $corner [dict get $figures budget enc_x8_e]
        set deficit [expr {max($deficit, [dict get $csa predictions $corner deficit_pct])}]
    }
    dict set row csa_deficit_pct $deficit
    return $row
}

# Every lever beside the point as sized
proc sizer::lever_study {inputs spec csa chain_result} {
    variable levers
    set best [dict get $chain_result best]
    set sized [dict create candidate [dict get $best candidate] x [dict get $best x] \
        cf_units [dict get $csa choice cf_units] gain8 [dict get $chain_result gain8] \
        worst_enc_x8_e [dict get $best worst_enc_x8_e] channel_current_ma [dict get $best channel_current_ma] \
        fails [dict get $best fails]]
    set deficit 0.0
    dict for {corner figures} [dict get $best corners] {
        dict set sized enc_x8_e $corner [dict get $figures budget enc_x8_e]
        set deficit [expr {max($deficit, [dict get $csa predictions $corner deficit_pct])}]
    }
    dict set sized csa_deficit_pct $deficit
    set study [dict create sized $sized]
    foreach name [dict keys $levers] {
        puts "sizer: lever $name"
        dict set study $name [lever_point $inputs $spec $name [dict get $csa choice]]
        puts [format "sizer: lever %s, ENC x8 %.0f e- at worst, %d failures" $name \
            [dict get $study $name worst_enc_x8_e] \
            [expr {[llength [dict get $study $name csa_fails]] + [llength [dict get $study $name fails]]}]]
    }
    return $study
}

# Integrator netlister
package require Tcl 8.6
package require netlist

namespace eval netlist {
    variable integrator_keys {
        c1_units c2_units cap_w_um r1_units r1_l_um gate_w_um ota_ratio ibias_ua
    }

    # C1 and C2 that the OTA was simulated stable with, nominal pF
    variable integrator_capacitor_pf {c1 {0.7 4} c2 {0.35 2}}
    variable integrator_r1_most_kohm 80

    # OTA currents in ibias/32 units for each ota_ratio: the tail, each
    # cascode branch and the output pair's rest current; the folding sources
    # carry half the tail and a cascode branch each, and the four biases one
    # unit each, 30 units in all. The two spare units cover the output pair,
    # which draws up to a sixth more than its mirror with out at 1.3 V. A
    # cascode branch carries half the tail, so the first stage can put the
    # whole tail into Cc. Cc shrinks with C2/(C1 + C2) from cc_units; in hold
    # and reset cc_hold_units more are switched in parallel, for a quiet and
    # stable held loop. The gate switch's pfet is gate_p_ratio times wider
    # than its nfet, since the nfet barely conducts at ref 1.3 V.
    variable ota_units {
        tail 8  pair 8  cascode 4  output 10  output_width 4
        cc_w_um 10  cc_units 6  rz_l_um 3  gate_p_ratio 4
        output_n_l_um 0.5  cc_hold_units 14
    }
}

# Check the integrator sizes against what the template draws
proc netlist::check_integrator {sizes} {
    variable integrator_keys
    foreach key $integrator_keys {
        if {![dict exists $sizes $key]} {
            error "integrator sizes: missing $key"
        }
    }
    foreach key [dict keys $sizes] {
        if {$key ni $integrator_keys} {
            error "integrator sizes: unknown key $key"
        }
    }
    dict with sizes {}
    foreach key {c1_units c2_units r1_units ota_ratio} {
        if {![string is integer -strict [set $key]]} {
            error "integrator sizes: $key must be a whole number, not '[set $key]'"
        }
    }
    foreach key {cap_w_um r1_l_um gate_w_um ibias_ua} {
        if {![string is double -strict [set $key]]} {
            error "integrator sizes: $key must be a number, not '[set $key]'"
        }
    }
    foreach {key low high} {cap_w_um 5 30  r1_l_um 0.3 35  gate_w_um 0.42 20  ibias_ua 9.5 11.5} {
        if {[set $key] < $low || [set $key] > $high} {
            error "integrator sizes: $key is [set $key], outside $low to $high"
        }
    }
    set unit_pf [mim_pf $cap_w_um]
    variable integrator_capacitor_pf
    foreach {key range} [list c1_units [dict get $integrator_capacitor_pf c1] \
            c2_units [dict get $integrator_capacitor_pf c2]] {
        lassign $range low high
        set pf [expr {[set $key]*$unit_pf}]
        if {[set $key] < 1 || $pf < $low || $pf > $high} {
            error [format "integrator sizes: %s is %s, %.3g pF of %g um units, outside %g to %g pF" \
                $key [set $key] $pf $cap_w_um $low $high]
        }
    }
    set r1_kohm [expr {$r1_units*[xhigh_kohm $r1_l_um]}]
    variable integrator_r1_most_kohm
    if {$r1_units < 0 || $r1_kohm > $integrator_r1_most_kohm} {
        error [format "integrator sizes: r1_units is %s, %.3g kohm of %g um units, outside 0 to %g kohm" \
            $r1_units $r1_kohm $r1_l_um $integrator_r1_most_kohm]
    }
    set ota_ua [expr {$ota_ratio*$ibias_ua}]
    if {$ota_ratio < 1 || $ota_ua < 20 || $ota_ua > 80} {
        error [format "integrator sizes: ota_ratio is %s, %.4g uA of %g uA, outside 20 to 80 uA" \
            $ota_ratio $ota_ua $ibias_ua]
    }
}

# Nominal capacitance of a square cap_mim_m3_1 unit, 2 fF/um2 over the side plus 0.15 um
proc netlist::mim_pf {side_um} {
    expr {2e-3*($side_um + 0.15)**2}
}

# Side of the square cap_mim_m3_1 unit of a capacitance, the inverse of mim_pf
proc netlist::mim_side_um {pf} {
    expr {sqrt($pf/2e-3) - 0.15}
}

# Nominal resistance of a res_xhigh_po_0p35 unit, body and both heads
proc netlist::xhigh_kohm {length_um} {
    expr {2.0*($length_um - 0.0592)/0.2712 + 0.224}
}

# Length of a res_xhigh_po_0p35 unit of a resistance, the inverse of xhigh_kohm
proc netlist::xhigh_l_um {kohm} {
    expr {($kohm - 0.224)*0.2712/2.0 + 0.0592}
}

# Units of Cc and of Cc_hold for C1 and C2 in units
proc netlist::ota_cc_units {c1_units c2_units} {
    variable ota_units
    set feedback [expr {double($c2_units)/($c1_units + $c2_units)}]
    set cc_count [expr {max(1, int(ceil([dict get $ota_units cc_units]*$feedback - 1e-9)))}]
    list $cc_count [dict get $ota_units cc_hold_units]
}

# Nominal Cc and Cc_hold in pF for C1 and C2 in units
proc netlist::ota_capacitors {c1_units c2_units} {
    variable ota_units
    set unit_pf [mim_pf [dict get $ota_units cc_w_um]]
    lmap count [ota_cc_units $c1_units $c2_units] {expr {$count*$unit_pf}}
}

# The integrator as one subcircuit. Every OTA current is a whole number of
# ibias/32 units times ota_ratio, 30 of them in all, so the OTA draws less
# than ota_ratio times ibias from vdd.
proc netlist::integrator {sizes command} {
    variable kit
    variable ota_units
    check_integrator $sizes
    dict with sizes {}
    dict with ota_units {}
    set nfet ${kit}nfet_01v8
    set pfet ${kit}pfet_01v8
    set lvt ${kit}pfet_01v8_lvt
    set native ${kit}nfet_03v3_nvt
    set mim ${kit}cap_mim_m3_1
    set xhigh ${kit}res_xhigh_po_0p35
    set r $ota_ratio
    set lines [list "* gated integrator with reset" \
        "* generated by `$command`; do not edit" \
        ".subckt integrator in out ref rst_int gate ibias vdd vss"]

    # Put R1 on the input side, so that no node of the branch floats at DC.
    # With R1 between C1 and the switch, the kit's voltage-dependent resistor
    # sent the operating point astray for ref at 1.2 V and above.
    if {$r1_units > 0} {
        lappend lines "" "* R1 in $r1_units units, C1, gate switch and its inverter"
        lappend lines {*}[string_of r1 in branch $r1_units res_xhigh_po_0p35 $r1_l_um]
        lappend lines "xc1 branch switch_in $mim w=$cap_w_um l=$cap_w_um m=$c1_units"
    } else {
        lappend lines "" "* C1 without R1, gate switch and its inverter" \
            "xc1 in switch_in $mim w=$cap_w_um l=$cap_w_um m=$c1_units"
    }
    set gate_p_w_um [expr {$gate_p_ratio*$gate_w_um}]
    lappend lines \
        "xmgn switch_in gate inv vss $nfet w=$gate_w_um l=0.15" \
        "xmgp switch_in gate_b inv vdd $lvt w=$gate_p_w_um l=0.35" \
        "xmgip gate_b gate vdd vdd $pfet w=2 l=0.15" \
        "xmgin gate_b gate vss vss $nfet w=1 l=0.15"

    lappend lines "" "* C2, reset switch and its inverter" \
        "xc2 out inv $mim w=$cap_w_um l=$cap_w_um m=$c2_units" \
        "xmrn out rst_int inv vss $nfet w=2 l=0.15" \
        "xmrp out rst_b inv vdd $lvt w=2 l=0.35" \
        "xmrip rst_b rst_int vdd vdd $pfet w=2 l=0.15" \
        "xmrin rst_b rst_int vss vss $nfet w=1 l=0.15"

    lappend lines "" "* reference and tail" \
        "xmnb ibias ibias vss vss $nfet w=1 l=2 m=32" \
        "xmnt tail ibias vss vss $nfet w=1 l=2 m=[expr {$tail*$r}]" \
        "" "* native input pair without degeneration, for ref from 0.5 V to 1.3 V" \
        "xmil fold_left inv tail vss $native w=5 l=0.9 m=[expr {$pair*$r}]" \
        "xmir fold_right ref tail vss $native w=5 l=0.9 m=[expr {$pair*$r}]"

    set source [expr {$tail/2 + $cascode}]
    lappend lines "" "* folding sources and cascodes" \
        "xmpsl fold_left source_bias vdd vdd $pfet w=1 l=2 m=[expr {$source*$r}]" \
        "xmpsr fold_right source_bias vdd vdd $pfet w=1 l=2 m=[expr {$source*$r}]" \
        "xmpcl mirror cascode_p fold_left vdd $pfet w=1 l=1 m=[expr {$cascode*$r}]" \
        "xmpcr gate_p cascode_p fold_right vdd $pfet w=1 l=1 m=[expr {$cascode*$r}]" \
        "" "* bottom cascodes and mirror" \
        "xmncl mirror cascode_n sink_left vss $nfet w=2 l=0.5 m=[expr {$cascode*$r}]" \
        "xmncr gate_p cascode_n sink_right vss $nfet w=2 l=0.5 m=[expr {$cascode*$r}]" \
        "xmnsl sink_left mirror vss vss $nfet w=1 l=1 m=[expr {$cascode*$r}]" \
        "xmnsr sink_right mirror vss vss $nfet w=1 l=1 m=[expr {$cascode*$r}]"

    # The sink is biased as a mirror at DC and follows gate_p through cb above
    # about 0.2 MHz, which makes the output pair class AB for the step.
    lappend lines "" "* class AB output pair" \
        "xmpo out gate_p vdd vdd $pfet w=1 l=0.5 m=[expr {$output*$output_width*$r}]" \
        "xmno out gate_n vss vss $nfet w=1 l=$output_n_l_um m=[expr {$output*$output_width*$r}]" \
        "xcb gate_p gate_n $mim w=10 l=10 m=$r"
    lappend lines {*}[string_of rb output_bias gate_n 3 res_xhigh_po_0p35 35]

    lassign [ota_cc_units $c1_units $c2_units] cc_count hold_count
    lappend lines "" "* Miller capacitor and its zero resistor" \
        "xcc out compensation $mim w=$cc_w_um l=$cc_w_um m=$cc_count"
    for {set i 0} {$i < $r} {incr i} {
        lappend lines "xrz$i compensation gate_p vss $xhigh l=$rz_l_um"
    }

    # Switch Cc_hold in whenever the gate is open or the reset closed. Its
    # switch is on the output side, so that its open plate stays at the reset
    # level through the integration and never passes a rail. The loop puts
    # back the output's step on Cc_hold after the gate opens.
    lappend lines "" "* hold compensation capacitor, its switch and the switch's gate" \
        "xcch hold_plate compensation $mim w=$cc_w_um l=$cc_w_um m=$hold_count" \
        "xmhn hold_plate hold_on out vss $nfet w=2 l=0.15" \
        "xmhp hold_plate hold_off out vdd $pfet w=4 l=0.15" \
        "xmhgn hold_on gate hold_stack vss $nfet w=1 l=0.15" \
        "xmhrn hold_stack rst_b vss vss $nfet w=1 l=0.15" \
        "xmhgp hold_on gate vdd vdd $pfet w=1 l=0.15" \
        "xmhrp hold_on rst_b vdd vdd $pfet w=1 l=0.15" \
        "xmhip hold_off hold_on vdd vdd $pfet w=2 l=0.15" \
        "xmhin hold_off hold_on vss vss $nfet w=1 l=0.15"

    lappend lines "" "* source and output biases" \
        "xmnbs source_bias ibias vss vss $nfet w=1 l=2 m=$r" \
        "xmpbs source_bias source_bias vdd vdd $pfet w=1 l=2 m=$r" \
        "xmpbo output_bias source_bias vdd vdd $pfet w=1 l=2 m=$r" \
        "xmnbo output_bias output_bias vss vss $nfet w=1 l=$output_n_l_um m=[expr {$output_width*$r}]" \
        "" "* cascode biases, each a diode over a device in triode that sets the room below it" \
        "xmnbp cascode_p ibias vss vss $nfet w=1 l=2 m=$r" \
        "xmpbpa cascode_p cascode_p drop_p vdd $pfet w=1 l=1 m=$r" \
        "xmpbpb drop_p cascode_p vdd vdd $pfet w=0.5 l=6 m=$r" \
        "xmpbn cascode_n source_bias vdd vdd $pfet w=1 l=2 m=$r" \
        "xmnbna cascode_n cascode_n drop_n vss $nfet w=2 l=0.5 m=$r" \
        "xmnbnb drop_n cascode_n vss vss $nfet w=0.5 l=12 m=$r"
    lappend lines ".ends integrator"
    return [join $lines \n]\n
}

# Passive corner spread

namespace eval charz {
    variable passive_columns {
        corner res cap temp_c rs_ohm_sq tc1_per_k tc2_per_k2 r_unit_kohm r_unit_tc_kohm
        ca_ff_um2 dw_um c_unit_pf high_po_5um_kohm high_po_20um_kohm
    }
}

# Value of a .param in a kit file, its braced part evaluated with the given
# parameters; the Monte Carlo term after the braces is zero outside mc
proc charz::kit_param {path name known} {
    set text [join [read_lines $path "model file"] \n]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{(\[^\}\]*)\\}" $text -> expression]} {
        error "$path: no .param $name with a braced value"
    }
    evaluate $expression $known "$path: $name"
}

# Evaluate a kit expression of numbers, operators and known parameters
proc charz::evaluate {expression known what} {
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*} \
        [regsub -all {[0-9.]+[eE][+-]?[0-9]+} $expression {}]]]
    set mapping {}
    foreach name $names {
        if {![dict exists $known $name]} {
            error "$what: '$expression' names $name, which is not known"
        }
        lappend mapping $name ([dict get $known $name])
    }
    set arithmetic [string map $mapping $expression]
    if {![regexp {^[-+*/(). 0-9eE]+$} $arithmetic]
            || [catch {expr "double($arithmetic)"} value]} {
        error "$what: '$expression' can't be read"
    }
    return $value
}

# A .model card's parameter inside one subcircuit of a kit file
proc charz::kit_subcircuit {path subcircuit} {
    set text [join [read_lines $path "model file"] \n]
    if {![regexp "\\.subckt\\s+$subcircuit\\s(.*?)\\.ends\\s+$subcircuit" $text -> body]} {
        error "$path: no subcircuit $subcircuit"
    }
    return $body
}

# A .model card's parameter in the body of a kit subcircuit
proc charz::kit_model_param {body where model name known} {
    if {![regexp -line "^\\.model\\s+$model\\s+\\S+\\s+(.*)$" $body -> card]} {
        error "$where has no .model $model"
    }
    if {![regexp "(?:^|\\s)$name\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $card -> value]} {
        error "$where: .model $model has no $name"
    }
    evaluate [string trim $value "{}"] $known "$where: $model $name"
}

# Temperature coefficient of the capacitor in a kit subcircuit's body, 0 if none
proc charz::kit_capacitor_tc {body} {
    regexp {\mtc1\s*=\s*([-+0-9.eE]+)} $body -> tc1
    if {![info exists tc1]} {
        return 0
    }
    return $tc1
}

# Corner values of res_xhigh_po and cap_mim_m3_1 read from the kit's model files
proc charz::kit_passives {folder corner} {
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set res_file [file join $folder continuous parameters_res_[string map {typ nom} $res].spice]
    set cap_file [file join $folder continuous parameters_cap_[string map {typ nom} $cap].spice]
    set known {corner_factor 1}

    set rs [kit_param $res_file sw_sky130_fd_pr__res_xhigh_po_rs $known]
    dict set known sw_sky130_fd_pr__res_xhigh_po_rs $rs
    set models [file join $folder continuous models_resistors.spice]
    set body [kit_subcircuit $models sky130_fd_pr__res_xhigh_po]
    set where "$models: sky130_fd_pr__res_xhigh_po"
    foreach name {tc1 tc2 tnom} {
        set $name [kit_model_param $body $where resbody $name $known]
    }

    set ca [kit_param $cap_file sw_cap_mim_ca $known]
    set dw [kit_param $cap_file sw_cap_mim_dw $known]
    set cap_tc [kit_capacitor_tc [kit_subcircuit \
        [file join $folder continuous models_capacitors.spice] sky130_fd_pr__cap_mim_m3_1]]
    dict create rs_ohm_sq $rs tc1_per_k $tc1 tc2_per_k2 $tc2 tnom_c $tnom \
        ca_ff_um2 [expr {$ca*1e15}] dw_um [expr {$dw*1e6}] cap_tc1_per_k $cap_tc
}

# Rows of the passive table for one corner: simulated units at each
# temperature beside the resistor scaled by the model file's body tc1 and tc2
proc charz::passive_rows {run_folder kit_folder corner} {
    check_log [file join $run_folder run.log]
    set points [read_wrdata [file join $run_folder passives.dat] \
        {r temp_c r_ohm c_f high_short_ohm high_long_ohm}]
    set file [kit_passives $kit_folder $corner]
    dict with file {}

    # resistance at 27 C, which the file's tc1 and tc2 scale from tnom
    set reference ""
    foreach point $points {
        lassign $point drive temp r
        if {abs($temp - 27) < 1e-9} {
            set reference $r
        }
    }
    if {$reference eq ""} {
        error "$run_folder/passives.dat: no point at 27 C"
    }
    set drift {{temp tc1 tc2 tnom} {expr {1 + $tc1*($temp - $tnom) + $tc2*($temp - $tnom)**2}}}
    set drift_27 [apply $drift 27 $tc1_per_k $tc2_per_k2 $tnom_c]

    set rows {}
    foreach point $points {
        lassign $point drive temp r c high_short high_long
        set r_tc [expr {$reference*[apply $drift $temp $tc1_per_k $tc2_per_k2 $tnom_c]/$drift_27}]
        lappend rows [list [dict get $corner name] [dict get $corner res] [dict get $corner cap] \
            [format %g $temp] [format %.5g $rs_ohm_sq] [format %.4g $tc1_per_k] \
            [format %.4g $tc2_per_k2] [format %.5g [expr {$r/1e3}]] [format %.5g [expr {$r_tc/1e3}]] \
            [format %.5g $ca_ff_um2] [format %.4g $dw_um] [format %.5g [expr {$c*1e12}]] \
            [format %.5g [expr {$high_short/1e3}]] [format %.5g [expr {$high_long/1e3}]]]
    }
    if {[llength $rows] != [llength [dict get $::charz::grid temps_c]]} {
        error "$run_folder/passives.dat: [llength $rows] temperatures, not [llength [dict get $::charz::grid temps_c]]"
    }
    return $rows
}

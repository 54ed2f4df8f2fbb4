# Tables and corners for the sizer

namespace eval sizer {
    variable lookups {}
}

# Device tables, passive rows and corners the sizer works from
proc sizer::read_inputs {tables limits crossings} {
    set inputs [dict create corners [dict get [charz::corner_set $limits $crossings] corners] \
        limit_corners [dict get [charz::read_corners $limits] corners]]
    foreach device {pfet_01v8_lvt pfet_01v8 nfet_01v8} {
        dict set inputs mos $device [charz::read_table [file join $tables mos_$device.csv]]
    }
    dict set inputs passives [read_passives [file join $tables passives.csv]]
    return $inputs
}

# Passive rows indexed by corner and temperature
proc sizer::read_passives {path} {
    set lines [charz::read_lines $path "passive table"]
    set columns {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set values [split $line ,]
        if {$columns eq ""} {
            set columns $values
            continue
        }
        if {[llength $values] != [llength $columns]} {
            error "$path:$number: [llength $values] values for [llength $columns] columns"
        }
        set row {}
        foreach column $columns value $values {
            if {$column ni {corner res cap} && ![charz::is_number $value]} {
                error "$path:$number: $column '$value' is not a number"
            }
            dict set row $column $value
        }
        dict set rows [list [dict get $row corner] [charz::key [dict get $row temp_c]]] $row
    }
    foreach needed {corner temp_c r_unit_kohm c_unit_pf high_po_5um_kohm high_po_20um_kohm} {
        if {$needed ni $columns} {
            error "$path: no column $needed"
        }
    }
    return $rows
}

# One passive row at a corner and temperature
proc sizer::passive {inputs corner temp_c} {
    set key [list $corner [charz::key $temp_c]]
    if {![dict exists $inputs passives $key]} {
        error "passive table: no row for $corner at $temp_c C"
    }
    dict get $inputs passives $key
}

# res_high_po_1p41 unit of length l, from the two simulated lengths
proc sizer::high_po_ohm {row l_um} {
    set short [dict get $row high_po_5um_kohm]
    set long [dict get $row high_po_20um_kohm]
    expr {1e3*($short + ($l_um - 5.0)*($long - $short)/15.0)}
}

# Figure of a device at a corner, looked up by ID/W and kept for the next call
proc sizer::device {inputs device corner l_um vds_v id_w_ua_um figure} {
    variable lookups
    set key [list $device $corner $l_um $vds_v [format %.6g $id_w_ua_um] $figure]
    if {![dict exists $lookups $key]} {
        dict set lookups $key [charz::lookup [dict get $inputs mos $device] $corner $l_um $vds_v \
            id_w_ua_um $id_w_ua_um $figure]
    }
    dict get $lookups $key
}

# Tables and corners for the sizer

namespace eval sizer {
    variable lookups {}
}

# Device tables, passive rows, pedestals and corners the sizer works from
proc sizer::read_inputs {tables limits crossings {pedestals ""}} {
    variable here
    if {$pedestals eq ""} {
        set pedestals [file join [file dirname [file dirname $here]] sizing pedestal_spread.csv]
    }
    set inputs [dict create corners [dict get [charz::corner_set $limits $crossings] corners] \
        limit_corners [dict get [charz::read_corners $limits] corners]]
    foreach device {pfet_01v8_lvt pfet_01v8 nfet_01v8} {
        dict set inputs mos $device [charz::read_table [file join $tables mos_$device.csv]]
    }
    dict set inputs passives [read_passives [file join $tables passives.csv]]
    dict set inputs pedestals [read_pedestals $pedestals [dict get $inputs corners]]
    return $inputs
}

# Rows of a CSV file with comment lines, each a dict of column and value;
# every column but the text ones must hold numbers, and the needed ones must be there
proc sizer::read_csv {path what text_columns needed} {
    set lines [charz::read_lines $path $what]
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
            if {$column ni $text_columns && ![charz::is_number $value]} {
                error "$path:$number: $column '$value' is not a number"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    foreach column $needed {
        if {$column ni $columns} {
            error "$path: no column $column"
        }
    }
    return $rows
}

# Passive rows indexed by corner and temperature
proc sizer::read_passives {path} {
    set rows {}
    foreach row [read_csv $path "passive table" {corner res cap} \
            {corner temp_c r_unit_kohm c_unit_pf high_po_5um_kohm high_po_20um_kohm}] {
        dict set rows [list [dict get $row corner] [charz::key [dict get $row temp_c]]] $row
    }
    return $rows
}

# Pedestals of both integrators with no signal: the level at every corner
# and the mean and sigma of a Monte Carlo run at tt (corner tt_mismatch)
proc sizer::read_pedestals {path corners} {
    set pedestals {}
    foreach row [read_csv $path "pedestal table" {cell corner} {cell corner samples pedestal_mv sigma_mv}] {
        set cell [dict get $row cell]
        set corner [dict get $row corner]
        if {[dict exists $pedestals $cell $corner]} {
            error "$path: $cell at $corner is given twice"
        }
        dict set pedestals $cell $corner [dict filter $row key samples pedestal_mv sigma_mv]
    }
    foreach cell {integrator_x1 integrator_x8} {
        foreach corner [list tt_mismatch {*}[lmap c $corners {dict get $c name}]] {
            if {![dict exists $pedestals $cell $corner]} {
                error "$path: no pedestal of $cell at $corner"
            }
        }
        set samples [dict get $pedestals $cell tt_mismatch samples]
        if {$samples < 10} {
            error "$path: the Monte Carlo of $cell has $samples samples, fewer than 10"
        }
    }
    return $pedestals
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

# Device tables

namespace eval charz {
    variable mos_columns {corner l_um vds_v vgs_v id_w_ua_um gm_id_per_v gm_gds cgg_w_ff_um}
    variable units {
        l_um um  vds_v V  vgs_v V  id_w_ua_um uA/um  gm_id_per_v 1/V  gm_gds V/V
        cgg_w_ff_um fF/um
    }

    # figures that name the worst corner: reference bias and which end is worst
    variable worst_bias {l_um 0.5 vds_v 0.5 id_w_ua_um 0.5}
    variable worst_rules {
        vgs_v              {mos   greatest}
        gm_id_per_v        {mos   least}
        gm_gds             {mos   least}
        cgg_w_ff_um        {mos   greatest}
        vn_1khz_nv_rthz    {noise greatest}
        vn_100mhz_nv_rthz  {noise greatest}
    }
}

# Column name of a noise frequency, such as vn_1khz_nv_rthz
proc charz::noise_column {frequency} {
    foreach {scale suffix} {1e6 mhz 1e3 khz 1 hz} {
        if {$frequency >= $scale} {
            set value [expr {$frequency/$scale}]
            return vn_[format %g $value]${suffix}_nv_rthz
        }
    }
    error "noise frequency $frequency is below 1 Hz"
}

proc charz::noise_frequencies {} {
    variable grid
    lassign [dict get $grid noise_decades] start stop
    set frequencies {}
    for {set f [expr {double($start)}]} {$f <= $stop*1.0001} {set f [expr {$f*10}]} {
        lappend frequencies $f
    }
    return $frequencies
}

proc charz::noise_columns {} {
    variable mos_columns
    concat [lrange $mos_columns 0 5] [lmap f [noise_frequencies] {noise_column $f}]
}

proc charz::key {args} {
    join [lmap value $args {format %.4g $value}] /
}

# Rows of the mos and noise tables for one corner and device, from its run folder
proc charz::device_rows {folder corner device} {
    variable grid
    set name [dict get $corner name]
    set width [dict get $grid width_um]
    check_log [file join $folder run.log]

    # dc sweeps, one block for each length and drain voltage
    set dc [read_wrdata [file join $folder dc.dat] \
        {v-sweep length_um vds_v vgs_v id gm gds cgg}]
    set blocks {}
    foreach row $dc {
        lassign $row sweep length vds vgs id gm gds cgg
        dict lappend blocks [key $length $vds] [list $vgs $id $gm $gds $cgg]
    }
    set gates [sweep_gates [dict get $corner vdd]]
    set mos {}
    set currents {}
    foreach length [device_lengths $device] {
        foreach vds [dict get $grid vds_v] {
            set block_key [key $length $vds]
            if {![dict exists $blocks $block_key]} {
                error "$folder/dc.dat: no sweep at L $length um, VDS $vds V"
            }
            set block [dict get $blocks $block_key]
            if {[llength $block] != [llength $gates]} {
                error "$folder/dc.dat: [llength $block] points at L $length um, VDS $vds V, not [llength $gates]"
            }
            foreach point $block gate $gates {
                lassign $point vgs id gm gds cgg
                if {abs($vgs - $gate) > 1e-6} {
                    error "$folder/dc.dat: VGS $vgs where $gate was swept"
                }
                if {!($id > 0) || !($gds > 0)} {
                    error "$folder/dc.dat: no current or gds at L $length um, VDS $vds V, VGS $vgs V"
                }
                set id_w [expr {$id/$width*1e6}]
                set gm_id [expr {$gm/$id}]
                dict set currents [key $length $vds $gate] [list $id_w $gm_id]
                lappend mos [list $name $length $vds $gate \
                    [format %.5g $id_w] [format %.5g $gm_id] \
                    [format %.5g [expr {$gm/$gds}]] [format %.5g [expr {$cgg/$width*1e15}]]]
            }
        }
    }
    if {[dict size $blocks] != [llength [device_lengths $device]]*[llength [dict get $grid vds_v]]} {
        error "$folder/dc.dat: [dict size $blocks] sweeps, more than the grid holds"
    }

    # noise, one block of frequencies for each bias
    set frequencies [noise_frequencies]
    set spectra {}
    foreach row [read_wrdata [file join $folder noise.dat] \
            {frequency length_um vds_v vgs_v inoise_spectrum}] {
        lassign $row frequency length vds vgs density
        dict lappend spectra [key $length $vds $vgs] [list $frequency $density]
    }
    set noise {}
    foreach length [device_lengths $device] {
        foreach vds [dict get $grid noise_vds_v] {
            foreach gate [noise_gates [dict get $corner vdd]] {
                set bias_key [key $length $vds $gate]
                if {![dict exists $spectra $bias_key]} {
                    error "$folder/noise.dat: no spectrum at L $length um, VDS $vds V, VGS $gate V"
                }
                set spectrum [dict get $spectra $bias_key]
                if {[llength $spectrum] != [llength $frequencies]} {
                    error "$folder/noise.dat: [llength $spectrum] frequencies at L $length um, VDS $vds V, VGS $gate V, not [llength $frequencies]"
                }
                lassign [dict get $currents $bias_key] id_w gm_id
                set row [list $name $length $vds $gate [format %.5g $id_w] [format %.5g $gm_id]]
                foreach point $spectrum frequency $frequencies {
                    lassign $point f density
                    if {abs($f/$frequency - 1) > 1e-6} {
                        error "$folder/noise.dat: frequency $f where $frequency was asked"
                    }
                    lappend row [format %.5g [expr {$density*1e9}]]
                }
                lappend noise $row
            }
        }
    }
    return [dict create mos $mos noise $noise]
}

# Write a CSV table with its comment lines
proc charz::write_table {path comments columns rows} {
    set lines [lmap comment $comments {string cat "# " $comment}]
    lappend lines [join $columns ,]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    set temporary $path.part
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

# Read a CSV table: the header line and rows, every value a number but the first
proc charz::read_table {path} {
    set lines [read_lines $path table]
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
            if {[lindex $columns 0] ne "corner"} {
                error "$path:$number: the header must begin with corner"
            }
            continue
        }
        if {[llength $values] != [llength $columns]} {
            error "$path:$number: [llength $values] values for [llength $columns] columns"
        }
        foreach value [lrange $values 1 end] {
            if {![is_number $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }

    # index rows by corner, length and drain voltage, sorted by gate voltage
    set index {}
    foreach row $rows {
        lassign $row corner length vds
        dict lappend index [list $corner [key $length] [key $vds]] $row
    }
    dict for {block_key block} $index {
        dict set index $block_key [lsort -real -index 3 $block]
    }
    return [dict create path $path columns $columns rows $rows index $index]
}

# Figure at one length, interpolated in the lookup column. Where that column
# takes a value more than once (the hump of gm/ID in pfet_01v8 below
# 0.1 uA/um), the crossing at the highest gate voltage is taken.
proc charz::lookup_length {table corner length vds by at figure} {
    set columns [dict get $table columns]
    set by_index [lsearch -exact $columns $by]
    set figure_index [lsearch -exact $columns $figure]
    set rows [dict get $table index [list $corner [key $length] [key $vds]]]
    set values [lmap row $rows {lindex $row $by_index}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$at < $low || $at > $high} {
        error "$by $at is outside the table at $corner, L $length um, VDS $vds V ($low to $high)"
    }

    # search down from the strongest inversion
    for {set i [expr {[llength $rows] - 1}]} {$i > 0} {incr i -1} {
        set a [lindex $values $i-1]
        set b [lindex $values $i]
        if {$at >= min($a, $b) && $at <= max($a, $b)} {
            break
        }
    }
    if {$a == $b} {
        set t 0.0
    } elseif {$by eq "id_w_ua_um" && $a > 0} {
        set t [expr {log($at/$a)/log($b/$a)}]
    } else {
        set t [expr {($at - $a)/double($b - $a)}]
    }
    set low_figure [lindex $rows $i-1 $figure_index]
    set high_figure [lindex $rows $i $figure_index]
    expr {$low_figure + $t*($high_figure - $low_figure)}
}

# Look a figure up at a corner, length and drain voltage of the table, by
# gm/ID, ID/W or VGS, interpolating in that and in length
proc charz::lookup {table corner length vds by at figure} {
    set path [dict get $table path]
    set columns [dict get $table columns]
    foreach column [list $by $figure] {
        if {$column ni $columns} {
            error "$path: no column $column"
        }
    }
    foreach {name value} [list length $length vds $vds at $at] {
        if {![is_number $value]} {
            error "lookup: $name '$value' is not a number"
        }
    }

    # lengths and drain voltages at this corner
    set lengths {}
    set drains {}
    foreach block_key [dict keys [dict get $table index]] {
        lassign $block_key block_corner block_length block_vds
        if {$block_corner eq $corner} {
            lappend lengths $block_length
            lappend drains $block_vds
        }
    }
    if {[llength $lengths] == 0} {
        error "$path: no corner $corner"
    }
    set lengths [lsort -real -unique $lengths]
    set drains [lsort -real -unique $drains]
    if {[key $vds] ni $drains} {
        error "$path: VDS $vds V is not in the table ([join $drains {, }] V)"
    }
    if {$length < [lindex $lengths 0] || $length > [lindex $lengths end]} {
        error "length $length um is outside the table at $corner ([lindex $lengths 0] to [lindex $lengths end] um)"
    }

    # bracket the length
    if {[key $length] in $lengths} {
        return [lookup_length $table $corner $length $vds $by $at $figure]
    }
    set upper [lsearch -real -sorted -bisect $lengths $length]
    set short [lindex $lengths $upper]
    set long [lindex $lengths $upper+1]
    set short_figure [lookup_length $table $corner $short $vds $by $at $figure]
    set long_figure [lookup_length $table $corner $long $vds $by $at $figure]
    expr {$short_figure + ($length - $short)/($long - $short)*($long_figure - $short_figure)}
}

# Corners with the least and the greatest value; values is a dict of corner and value
proc charz::extremes {values} {
    if {[dict size $values] == 0} {
        error "no values to compare"
    }
    set least ""
    set greatest ""
    dict for {corner value} $values {
        if {![is_number $value]} {
            error "corner $corner: '$value' is not a number"
        }
        if {$least eq "" || $value < [dict get $values $least]} {
            set least $corner
        }
        if {$greatest eq "" || $value > [dict get $values $greatest]} {
            set greatest $corner
        }
    }
    list $least $greatest
}

# Worst corner of each figure, at one reference bias, from the tables
proc charz::worst_rows {device mos_table noise_table corners} {
    variable worst_bias
    variable worst_rules
    set rows {}
    dict for {figure rule} $worst_rules {
        lassign $rule kind worst_end
        set table [expr {$kind eq "mos" ? $mos_table : $noise_table}]
        set values {}
        foreach corner $corners {
            set value [lookup $table $corner [dict get $worst_bias l_um] \
                [dict get $worst_bias vds_v] id_w_ua_um [dict get $worst_bias id_w_ua_um] $figure]
            dict set values $corner [format %.4g $value]
        }
        lassign [extremes $values] least greatest
        set worst [expr {$worst_end eq "least" ? $least : $greatest}]
        lappend rows [list $device $figure {*}[dict values $values] $least $greatest $worst_end $worst]
    }
    return $rows
}

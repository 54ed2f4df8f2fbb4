# Sweep tables

namespace eval measure {
    # fewest rows and widest gap of a sweep that the figures trust
    variable least_rows 100
    variable widest_step 1.1
}

# Read a table that ngspice wrote with wr_singlescale and wr_vecnames: one
# header line that starts with frequency, then one row of numbers a
# frequency. A vector named twice (wrdata of all repeats the scale) keeps its
# first column. Returns a dict of name to column; frequency is one of them.
proc measure::read_sweep {path what} {
    variable least_rows
    variable widest_step
    package require charz
    set lines [charz::read_lines $path $what]

    set names {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            if {[lindex $words 0] ne "frequency"} {
                error "$path:$number: $what: header '[string range [join $words] 0 60]' does not start with frequency"
            }
            set names $words
            continue
        }
        if {[llength $words] != [llength $names]} {
            error "$path:$number: $what: garbled line, [llength $words] values for [llength $names] vectors"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path:$number: $what: garbled line, '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $names] == 0} {
        error "$path: $what: no header"
    }
    if {[llength $rows] < $least_rows} {
        error "$path: $what: [llength $rows] rows, fewer than $least_rows"
    }

    # keep the first column of each name
    set columns [dict create]
    set index 0
    foreach name $names {
        if {![dict exists $columns $name]} {
            dict set columns $name [lmap row $rows {lindex $row $index}]
        }
        incr index
    }

    # rising frequencies without wide gaps
    set previous 0.0
    foreach frequency [dict get $columns frequency] {
        if {!($frequency > $previous)} {
            error "$path: $what: frequency $frequency does not rise above $previous"
        }
        if {$previous > 0 && $frequency > $widest_step*$previous} {
            error "$path: $what: a gap from $previous to $frequency Hz, wider than a ratio of $widest_step"
        }
        set previous $frequency
    }
    return $columns
}

# A column of a sweep, or an error naming the file's missing vector
proc measure::column {columns name what} {
    if {![dict exists $columns $name]} {
        error "$what: no vector $name"
    }
    dict get $columns $name
}

# Figures of the noise bench a corner, from the table that
# doc/runs/noise_corners.tcl writes: a dict of corner to a dict of figures
proc measure::read_corner_figures {path} {
    package require sizer
    set texts {corner top1_x8_device top2_x8_device top3_x8_device top1_x1_device top2_x1_device top3_x1_device}
    set corners [dict create]
    foreach row [sizer::read_csv $path "noise figure table" $texts {corner enc_x8_e enc_x1_e}] {
        dict set corners [dict get $row corner] $row
    }
    return $corners
}

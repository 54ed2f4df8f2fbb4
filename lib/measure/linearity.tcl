# Linearity of the channel's outputs

namespace eval measure {}

# Points of the linearity bench from its log: each "linearity point N:" line
# gives q_pc, x1_v and x8_v; the "linearity over range:" line gives the x8
# output after 10 pC and in the next cycle. A garbled or missing value fails.
proc measure::read_linearity {text} {
    set points {}
    set over ""
    foreach line [split $text \n] {
        if {[regexp {^linearity point (\d+):(.*)$} $line -> index rest]} {
            set values [linearity_values $rest {q_pc x1_v x8_v} "point $index"]
            if {[dict exists $points $index]} {
                error "linearity: point $index is printed twice"
            }
            dict set points $index $values
        } elseif {[regexp {^linearity over range:(.*)$} $line -> rest]} {
            set over [linearity_values $rest {q_pc x8_v next_q_pc next_x8_v} "over range"]
        } elseif {[regexp {^linearity (point|over)} $line]} {
            error "linearity: can't read the line '$line'"
        }
    }
    if {[dict size $points] == 0} {
        error "linearity: the log holds no points"
    }
    # keep the order of the points' numbers, which must run from 0 without a gap
    set ordered {}
    for {set index 0} {$index < [dict size $points]} {incr index} {
        if {![dict exists $points $index]} {
            error "linearity: point $index is missing"
        }
        lappend ordered [dict get $points $index]
    }
    if {$over eq ""} {
        error "linearity: the log holds no over-range line"
    }
    dict create points $ordered over $over
}

# Names and numbers of one line, each named value a number
proc measure::linearity_values {rest names what} {
    set words [regexp -all -inline {\S+} $rest]
    if {[llength $words] % 2} {
        error "linearity: $what: an odd count of words in '[string trim $rest]'"
    }
    set values {}
    foreach {name value} $words {
        # Tcl reads nan and inf as doubles
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "linearity: $what: $name is '$value', not a number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "linearity: $what: no $name"
        }
    }
    return $values
}

# Least-squares line through the points: slope and intercept
proc measure::fit_line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "linearity: a line needs two points or more, with one y for each x"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx/$count}]
    set my [expr {$sy/$count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx)**2}]
        set sxy [expr {$sxy + ($x - $mx)*($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "linearity: every point has the same charge"
    }
    set slope [expr {$sxy/$sxx}]
    list $slope [expr {$my - $slope*$mx}]
}

# INL of one output: the greatest distance of a point from the best-fit line,
# as a percentage of the output's full scale, the fitted slope times the full
# scale charge; also the charge of that point, the slope and the intercept
proc measure::inl {charges outputs full_scale_pc} {
    lassign [fit_line $charges $outputs] slope intercept
    if {$slope == 0.0} {
        error "linearity: the output does not move with charge"
    }
    set span [expr {abs($slope)*$full_scale_pc}]
    set worst 0.0
    set worst_q ""
    foreach q $charges v $outputs {
        set distance [expr {abs($v - ($slope*$q + $intercept))}]
        if {$worst_q eq "" || $distance > $worst} {
            set worst $distance
            set worst_q $q
        }
    }
    dict create inl_pct [expr {100.0*$worst/$span}] worst_q_pc $worst_q slope_v_pc $slope \
        intercept_v $intercept span_v $span
}

# Figures of the linearity bench: INL of x1 over 0 to full scale and of x8
# over 0 to its eighth, at least eight charges each, each output's gain and
# rest level, and x8's error in the cycle after over range, against the
# same charge in a clean cycle, as % of its full scale
proc measure::linearity_figures {text full_scale_pc} {
    set read [read_linearity $text]
    # x8's full scale is also the step of x1's charges
    set step [expr {$full_scale_pc/8.0}]
    set figures {}
    foreach output {x1 x8} scale [list $full_scale_pc $step] {
        set charges {}
        set outputs {}
        foreach point [dict get $read points] {
            set q [dict get $point q_pc]
            # x1 takes the charges on the steps of an eighth of its full scale
            if {$output eq "x1" && abs($q/$step - round($q/$step)) > 1e-9} {
                continue
            }
            if {$q <= $scale*(1.0 + 1e-9)} {
                lappend charges $q
                lappend outputs [dict get $point ${output}_v]
            }
        }
        if {[llength $charges] < 8} {
            error "linearity: $output has [llength $charges] charges up to $scale pC, fewer than eight"
        }
        set result [inl $charges $outputs $scale]
        dict set figures inl_${output}_pct [dict get $result inl_pct]
        dict set figures inl_${output}_worst_pc [dict get $result worst_q_pc]
        dict set figures gain_${output}_v_pc [dict get $result slope_v_pc]
        dict set figures rest_${output}_v [dict get $result intercept_v]
        dict set figures charges_${output} [llength $charges]
        dict set fits $output $result
    }
    # x8 in the cycle after full scale against the same charge in a clean cycle
    set over [dict get $read over]
    set clean ""
    foreach point [dict get $read points] {
        if {abs([dict get $point q_pc] - [dict get $over next_q_pc]) < 1e-9} {
            set clean [dict get $point x8_v]
        }
    }
    if {$clean eq ""} {
        error "linearity: no point at [dict get $over next_q_pc] pC to hold the over-range cycle against"
    }
    dict set figures recovery_x8_pct [expr {100.0*([dict get $over next_x8_v] - $clean)/[dict get $fits x8 span_v]}]
    return $figures
}

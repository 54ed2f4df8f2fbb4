# ENC from a noise density table

namespace eval eqn {
    # least share of the window's weight that a table must span
    variable least_coverage 0.99
}

# Read a density table that ngspice wrote with wr_singlescale and wr_vecnames
# (wrdata FILE density after let density = onoise_spectrum^2): a header line
# "frequency NAME", then rising frequencies in Hz and densities in V^2/Hz
proc eqn::read_density {path} {
    package require charz
    set lines [charz::read_lines $path "noise density table"]
    set rows {}
    set header ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$header eq ""} {
            if {[llength $words] != 2 || [lindex $words 0] ne "frequency"} {
                error "$path:$number: header '[join $words]' is not 'frequency' and one density"
            }
            set header $words
            continue
        }
        if {[llength $words] != 2 || ![charz::is_number [lindex $words 0]]
                || ![charz::is_number [lindex $words 1]]} {
            error "$path:$number: garbled line '[string trim $line]'"
        }
        lassign $words frequency density
        if {!($frequency > 0) || $density < 0} {
            error "$path:$number: frequency must be above 0 and density not below 0: '[string trim $line]'"
        }
        if {[llength $rows] > 0 && $frequency <= [lindex $rows end 0]} {
            error "$path:$number: frequency $frequency does not rise"
        }
        lappend rows [list $frequency $density]
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

# Power response of the gated window and the R1-C1 branch,
# 4 sin^2(pi f dt)/(1 + (2 pi f tau)^2), the thesis's |H|^2 of 2.7.2 without C1/C2
proc eqn::window_response {frequency_hz tau_s window_s} {
    set pi [expr {acos(-1)}]
    expr {4.0*sin($pi*$frequency_hz*$window_s)**2/(1.0 + (2.0*$pi*$frequency_hz*$tau_s)**2)}
}

# Integrate density times the window's response over the table, with the
# density interpolated in log-log between rows and a step short against the
# window's ripple. Returns the integral and the share of the window's whole
# weight that the table spans.
proc eqn::weighted_integral {rows tau_s window_s} {
    set ripple_step [expr {$window_s > 0 ? 1.0/(16.0*$window_s) : 0}]
    set integral 0.0
    set weight 0.0
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows $i-1] f0 s0
        lassign [lindex $rows $i] f1 s1
        set steps [expr {max(8, int(ceil(($f1 - $f0)/$ripple_step)))}]
        if {$steps % 2} {
            incr steps
        }
        set h [expr {($f1 - $f0)/$steps}]
        set power_law [expr {$s0 > 0 && $s1 > 0}]
        if {$power_law} {
            set slope [expr {log($s1/$s0)/log($f1/$f0)}]
        }

        # Simpson's rule over the interval
        for {set k 0} {$k <= $steps} {incr k} {
            set f [expr {$k == $steps ? $f1 : $f0 + $k*$h}]
            if {$power_law} {
                set s [expr {$s0*($f/$f0)**$slope}]
            } else {
                set s [expr {$s0 + ($f - $f0)/($f1 - $f0)*($s1 - $s0)}]
            }
            set factor [expr {$k == 0 || $k == $steps ? 1 : ($k % 2 ? 4 : 2)}]
            set response [window_response $f $tau_s $window_s]
            set integral [expr {$integral + $factor*$h/3.0*$s*$response}]
            set weight [expr {$weight + $factor*$h/3.0*$response}]
        }
    }
    set whole [expr {(1.0 - exp(-$window_s/$tau_s))/(2.0*$tau_s)}]
    list $integral [expr {$weight/$whole}]
}

# ENC of a noise density at the branch input (the CSA output, or gain8's for
# x8), weighted by the gated integrator of R1, C1 and C2 over the window and
# referred to the input by the signal of a unit charge, G (C1/C2)(1 - e^-x)/Cf
proc eqn::enc_density {rows r1_ohm c1_f c2_f window_s cf_f gain} {
    variable least_coverage
    variable electron
    positive enc_density R1 $r1_ohm C1 $c1_f C2 $c2_f window $window_s Cf $cf_f gain $gain
    if {[llength $rows] < 2} {
        error "enc_density: the density table has fewer than two rows"
    }
    set tau_s [expr {$r1_ohm*$c1_f}]
    lassign [weighted_integral $rows $tau_s $window_s] integral coverage
    if {$coverage < $least_coverage} {
        error [format "enc_density: the table spans %.1f %% of the window's weight (%g to %g Hz); at least %.0f %% is needed" \
            [expr {100*$coverage}] [lindex $rows 0 0] [lindex $rows end 0] [expr {100*$least_coverage}]]
    }
    set output_rms_v [expr {$c1_f/$c2_f*sqrt($integral)}]
    set signal_v_per_c [expr {$gain*$c1_f/$c2_f*(1.0 - exp(-$window_s/$tau_s))/$cf_f}]
    dict create enc_e [electrons [expr {$output_rms_v/$signal_v_per_c}]] \
        output_rms_v $output_rms_v signal_v_per_pc [expr {$signal_v_per_c*1e-12}] \
        coverage $coverage tau_s $tau_s
}

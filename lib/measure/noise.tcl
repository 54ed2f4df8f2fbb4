# ENC from a noise bench

namespace eval measure {
    # most that a sweep's ends may hold of a figure
    variable end_share 0.01
    # Simpson steps in one period of a kernel's ripple
    variable ripple_steps 16
    # full-scale charge of the x1 output
    variable full_scale_c 10e-12
    # reset and hold terms that .noise can't show, from the sizer's budget
    variable reset_terms {
        x8 {kt_c2 gain8_reset csa_reset hold}
        x1 {kt_c2 csa_reset hold}
    }
}

# Weights w_i such that sum w_i p_i is the integral of p(f) kernel(f) df,
# with p linear in f between the sweep's rows. Each interval takes Simpson's
# rule on steps no longer than period/ripple_steps.
proc measure::weights {frequencies kernel period_s} {
    variable ripple_steps
    set longest [expr {1.0/($ripple_steps*$period_s)}]
    set weights [lrepeat [llength $frequencies] 0.0]
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set a [lindex $frequencies $i-1]
        set b [lindex $frequencies $i]
        set steps [expr {max(8, int(ceil(($b - $a)/$longest)))}]
        incr steps [expr {$steps % 2}]
        set h [expr {($b - $a)/$steps}]
        set to_a 0.0
        set to_b 0.0
        for {set k 0} {$k <= $steps} {incr k} {
            set f [expr {$a + $k*$h}]
            set factor [expr {$k == 0 || $k == $steps ? 1 : ($k % 2 ? 4 : 2)}]
            set value [expr {$factor*$h/3.0*[{*}$kernel $f]}]
            set share [expr {double($k)/$steps}]
            set to_a [expr {$to_a + $value*(1.0 - $share)}]
            set to_b [expr {$to_b + $value*$share}]
        }
        lset weights $i-1 [expr {[lindex $weights $i-1] + $to_a}]
        lset weights $i [expr {[lindex $weights $i] + $to_b}]
    }
    return $weights
}

# The window's weight on a noise density, 4 sin^2(pi f dt)
proc measure::window_kernel {window_s frequency_hz} {
    expr {4.0*sin(acos(-1)*$frequency_hz*$window_s)**2}
}

# The sine kernel that turns a causal response's imaginary part into its
# value at time t: h(t) = -4 integral of Im H(f) sin(2 pi f t) df
proc measure::sine_kernel {time_s frequency_hz} {
    expr {sin(2.0*acos(-1)*$frequency_hz*$time_s)}
}

# Sum of the products of two lists
proc measure::dot {weights values} {
    set sum 0.0
    foreach w $weights v $values {
        set sum [expr {$sum + $w*$v}]
    }
    return $sum
}

# Output of a charge's response at time t, in volts per coulomb, from the
# imaginary part of an .ac transimpedance (V/A)
proc measure::response_at {frequencies imaginary time_s} {
    set weights [weights $frequencies [list measure::sine_kernel $time_s] $time_s]
    expr {-4.0*[dot $weights $imaginary]}
}

# The charge gain at the end of the window, the full gain (the most over the
# first us) and the time to 63 % of it
proc measure::collection {frequencies imaginary window_s} {
    set times {}
    set values {}
    for {set k 1} {$k <= 100} {incr k} {
        set t [expr {$k*10e-9}]
        lappend times $t
        lappend values [expr {abs([response_at $frequencies $imaginary $t])}]
    }
    set full [tcl::mathfunc::max {*}$values]
    set t63 ""
    set previous_t 0.0
    set previous_v 0.0
    foreach t $times v $values {
        if {$v >= 0.632*$full} {
            set t63 [expr {$previous_t + ($t - $previous_t)*(0.632*$full - $previous_v)/($v - $previous_v)}]
            break
        }
        set previous_t $t
        set previous_v $v
    }
    set gain [expr {abs([response_at $frequencies $imaginary $window_s])}]
    dict create gain_v_c $gain full_v_c $full t63_s $t63
}

# Power of a noise density (V/rtHz) through the window, from the sweep's
# weights
proc measure::window_power {weights density} {
    dot $weights [lmap v $density {expr {$v*$v}}]
}

# The same for the whole output, with the part above the sweep following the
# last decade's slope. Returns the power and the share of it above the sweep,
# or an empty share where the density does not fall faster than 1/f there.
proc measure::output_power {frequencies weights density} {
    set power [window_power $weights $density]
    set top [lindex $frequencies end]
    set decade [lsearch -sorted -real -bisect $frequencies [expr {$top/10.0}]]
    set p_top [expr {[lindex $density end]**2}]
    set p_decade [expr {[lindex $density $decade]**2}]
    if {!($p_top > 0)} {
        return [list $power 0.0]
    }
    if {!($p_decade > 0)} {
        return [list $power ""]
    }
    set slope [expr {log($p_top/$p_decade)/log($top/[lindex $frequencies $decade])}]
    if {$slope >= -1.0} {
        return [list $power ""]
    }
    set tail [expr {2.0*$p_top*$top/(-$slope - 1.0)}]
    list [expr {$power + $tail}] [expr {$tail/($power + $tail)}]
}

# Noise vectors of a device: a MOS's total is onoise.m.PATH.MODEL with parts
# MODEL.1overf and MODEL.id; a resistor's is onoise_r.PATH with parts _1overf
# and _thermal. Returns {device kind part} with the device as the first three
# names of its path (xdut.CELL.INSTANCE), or an error.
proc measure::noise_vector {name} {
    if {[regexp {^onoise\.m\.([^.]+\.[^.]+\.[^.]+)\.(m[^.]+)(\.(.+))?$} $name -> device model - part]} {
        return [list $device mos [expr {$part eq "" ? "total" : $part}]]
    }
    set part total
    regexp {^(.*)_(1overf|thermal)$} $name -> name part
    if {[regexp {^onoise_r\.([^.]+\.[^.]+\.[^.]+)(\..*)?$} $name -> device]} {
        return [list $device resistor $part]
    }
    error "noise vector '$name' is neither a MOS's nor a resistor's of the channel"
}

# Weighted power of every device, its cell and its flicker and channel (or
# thermal) parts, from a table of ngspice's noise densities
proc measure::device_powers {columns frequencies weights what} {
    set devices [dict create]
    dict for {name density} $columns {
        if {$name in {frequency inoise_spectrum onoise_spectrum}} {
            continue
        }
        lassign [noise_vector $name] device kind part
        if {![string match xdut.* $device]} {
            error "$what: noise from '$device', outside the channel (xdut)"
        }
        set keys {total total 1overf flicker id channel thermal channel}
        if {![dict exists $keys $part]} {
            continue
        }
        set key [dict get $keys $part]
        set power [window_power $weights $density]
        dict set devices $device kind $kind
        set before [expr {[dict exists $devices $device $key] ? [dict get $devices $device $key] : 0.0}]
        dict set devices $device $key [expr {$before + $power}]
    }
    return $devices
}

# Sizer's prediction at a corner from a sizing file
proc measure::prediction {sizing corner} {
    package require netlist
    set body [netlist::read_sizing $sizing]
    if {[catch {dict get $body chain predictions $corner} prediction]} {
        error "$sizing: no chain prediction at corner '$corner'"
    }
    return $prediction
}

# Figures of one output: ENC from .noise by cell and device, the reset and
# hold terms of the sizer referred by the bench's gain, and their sum
proc measure::output_figures {output gain_columns noise_columns window_s prediction what} {
    variable electron
    variable end_share
    variable reset_terms
    set frequencies [column $noise_columns frequency "$what noise"]
    if {[column $gain_columns frequency "$what gain"] ne $frequencies} {
        error "$what: the gain and noise sweeps differ in frequency"
    }
    set imaginary [column $gain_columns im_$output "$what gain"]
    set collection [collection $frequencies $imaginary $window_s]
    set gain [dict get $collection gain_v_c]
    if {!($gain > 0)} {
        error "$what: no charge gain at $output"
    }

    # the sweep must hold the signal and the noise
    set lower [expr {abs([lindex $imaginary 0])*2.0*acos(-1)*$window_s*[lindex $frequencies 0]**2*4.0}]
    if {$lower > $end_share*$gain} {
        error "$what: the gain sweep starts too high for $output"
    }
    set weights [weights $frequencies [list measure::window_kernel $window_s] $window_s]
    lassign [output_power $frequencies $weights [column $noise_columns onoise_spectrum "$what noise"]] total above
    if {$above eq ""} {
        error "$what: the noise at $output does not fall faster than 1/f at the sweep's end"
    }
    if {$above > $end_share} {
        error [format "%s: %.2f %% of the noise at %s lies above the sweep" $what [expr {100.0*$above}] $output]
    }

    # devices and cells, which must add up to the total
    set devices [device_powers $noise_columns $frequencies $weights $what]
    set sum 0.0
    set cells [dict create]
    dict for {device entry} $devices {
        if {![dict exists $entry total]} {
            error "$what: device $device has parts but no total"
        }
        set sum [expr {$sum + [dict get $entry total]}]
        set cell [string range [lindex [split $device .] 1] 1 end]
        set before [expr {[dict exists $cells $cell] ? [dict get $cells $cell] : 0.0}]
        dict set cells $cell [expr {$before + [dict get $entry total]}]
    }
    if {abs($sum - $total) > $end_share*$total} {
        error [format "%s: the devices' noise at %s adds to %.4g V^2, the total is %.4g V^2" $what $output $sum $total]
    }

    set to_e [expr {1.0/($gain*$electron)}]
    dict set figures gain_${output}_v_pc [expr {$gain*1e-12}]
    dict set figures full_${output}_v_pc [expr {[dict get $collection full_v_c]*1e-12}]
    dict set figures collected_${output}_pct [expr {100.0*$gain/[dict get $collection full_v_c]}]
    if {[dict get $collection t63_s] ne ""} {
        dict set figures t63_${output}_ns [expr {[dict get $collection t63_s]*1e9}]
    }
    dict set figures enc_${output}_noise_e [expr {sqrt($total)*$to_e}]
    foreach cell [lsort [dict keys $cells]] {
        dict set figures enc_${output}_${cell}_e [expr {sqrt([dict get $cells $cell])*$to_e}]
    }

    # the three largest devices
    set ranked [lsort -real -decreasing -index 1 [lmap {device entry} $devices {list $device [dict get $entry total]}]]
    set rank 0
    foreach pair [lrange $ranked 0 2] {
        incr rank
        set entry [dict get $devices [lindex $pair 0]]
        dict set tops $rank [list device [lindex $pair 0] kind [dict get $entry kind]]
        dict set figures enc_${output}_top${rank}_e [expr {sqrt([dict get $entry total])*$to_e}]
        foreach part {flicker channel} {
            if {[dict exists $entry $part]} {
                dict set figures enc_${output}_top${rank}_${part}_e [expr {sqrt([dict get $entry $part])*$to_e}]
            }
        }
    }

    # reset and hold terms from the sizer, referred by this gain
    set sizer_gain [expr {[dict get $prediction gain_${output}_v_pc]*1e12}]
    set quadrature $total
    foreach term [dict get $reset_terms $output] {
        set enc [expr {[dict get $prediction terms_$output $term]*$sizer_gain/$gain}]
        dict set figures enc_${output}_${term}_e $enc
        set quadrature [expr {$quadrature + ($enc/$to_e)**2}]
    }
    dict set figures enc_${output}_e [expr {sqrt($quadrature)*$to_e}]
    list $figures $tops
}

# Every figure of the noise bench from the tables that its deck wrote in
# folder: gain.txt, noise_x8.txt and noise_x1.txt
proc measure::noise_figures {folder sizing corner window_s} {
    variable electron
    variable full_scale_c
    set prediction [prediction $sizing $corner]
    set gain [read_sweep [file join $folder gain.txt] "gain table"]
    set figures [dict create]
    set tops [dict create]
    foreach output {x8 x1} {
        set noise [read_sweep [file join $folder noise_$output.txt] "noise table"]
        lassign [output_figures $output $gain $noise $window_s $prediction "noise at $output"] more top
        set figures [dict merge $figures $more]
        dict set tops $output $top
    }
    dict set figures range [expr {$full_scale_c/([dict get $figures enc_x8_e]*$electron)}]
    list $figures $tops
}

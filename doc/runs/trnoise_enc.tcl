#!/usr/bin/env tclsh
# Transient noise of the x8 output
# Runs outside CI and takes about 65 minutes of one core at the defaults. It
# sizes a trnoise source at the gate of each of the noise bench's three
# largest devices at x8 (tt), checks the sources alone by their spectrum, runs
# many channels through reset, window, gate and hold with those sources, and
# compares the rms of the held x8 output with the bench's .noise ENC of the
# same three devices.
#   tclsh doc/runs/trnoise_enc.tcl ?-decks 10? ?-channels 5? ?-seed 1? ?-step_ns 4?
#       ?-netlists DIR? ?-work DIR? ?-out FILE?
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require charz
package require measure
package require math::fourier

namespace eval trnoise {
    # device of the channel, its cell and instance, and its gate net
    variable devices {
        csa {path xdut.xcsa.xmin cell csa instance xmin gate in}
        gain8 {path xdut.xgain8.xmin cell gain8 instance xmin gate vg}
        int_x8 {path xdut.xint_x8.xmnsr cell integrator_x8 instance xmnsr gate mirror}
    }
    variable window_s 200e-9

    # Event times in us, as in tests/cases/channel_event_tt.sp but earlier and
    # moved 2 ns: every edge lies half a noise step off the trnoise grid,
    # because an edge on a trnoise breakpoint stops ngspice with "timestep too
    # small". The outputs are read 2 us into the hold.
    variable timing {rst_csa 0.102 rst_int 0.602 gate 0.802 read 2.803 stop 2.81}
    variable edge_us 0.001
    variable charge_pc 0.2

    # lone sources: count a device, start of their records
    variable lone_count 256
    variable lone_start_s 0.7e-6
    variable lone_bands_mhz {1 3 10 30 100}
    variable lone_limit 0.25

    # agreement that the acceptance asks for
    variable agreement 0.2
}

proc trnoise::fail {message} {
    puts stderr "trnoise_enc: $message"
    exit 1
}

proc trnoise::read_file {path} {
    if {[catch {open $path r} channel]} {
        fail $channel
    }
    set text [read $channel]
    close $channel
    return $text
}

# A cell's netlist with a voltage source in series with one device's gate
proc trnoise::add_source {text instance gate spec} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines "^${instance}\\s"]
    if {[llength $found] != 1} {
        error "[llength $found] lines of $instance, not one"
    }
    set index [lindex $found 0]
    if {[string match "+*" [lindex $lines $index+1]]} {
        error "$instance goes on over a continuation line, which is not read"
    }
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[lindex $words 2] ne $gate} {
        error "$instance has its gate on '[lindex $words 2]', not $gate"
    }
    lset words 2 ${gate}_noise
    set source "vnoise_$instance ${gate}_noise $gate dc 0 $spec"
    join [lreplace $lines $index $index [join $words] $source] \n
}

# Copies of every netlist, the three sources added with their specs; returns
# the .include lines
proc trnoise::write_netlists {source folder specs} {
    variable devices
    set includes {}
    foreach path [lsort [glob -nocomplain -directory $source *.spice]] {
        set text [read_file $path]
        set cell [file rootname [file tail $path]]
        dict for {key device} $devices {
            if {[dict get $device cell] eq $cell} {
                if {[catch {add_source $text [dict get $device instance] [dict get $device gate] \
                        [dict get $specs $key]} text]} {
                    fail "$path: $text"
                }
            }
        }
        set copy [file join $folder [file tail $path]]
        charz::write_file $copy $text
        lappend includes ".include $copy"
    }
    if {[llength $includes] == 0} {
        fail "$source: no netlists"
    }
    return $includes
}

# Run one folder's deck and return its log, or stop naming the folder
proc trnoise::run {folder what} {
    set start [clock milliseconds]
    puts "trnoise_enc: running $what"
    set status [catch {exec sh -c {cd "$0" && OMP_NUM_THREADS=1 ngspice -b run.sp >run.log 2>&1} $folder} message]
    set seconds [expr {([clock milliseconds] - $start)/1000.0}]
    if {$status} {
        fail "$what: ngspice failed ($message), see [file join $folder run.log]"
    }
    set log [read_file [file join $folder run.log]]
    if {[regexp -line -nocase {^.*(\merror\M|too small|aborted|simulation interrupted).*$} $log line]} {
        fail "$what: ngspice reports '[string range [string trim $line] end-160 end]', see [file join $folder run.log]"
    }
    puts [format "trnoise_enc: %s done in %.0f s" $what $seconds]
    return $log
}

# Values of name_N = number in a log, N from 1 to count
proc trnoise::log_values {log name count what} {
    set values {}
    for {set k 1} {$k <= $count} {incr k} {
        set lines [regexp -all -inline -line "^\\s*${name}_$k\\s*=.*\$" $log]
        if {[llength $lines] != 1} {
            fail "$what: ${name}_$k is printed [llength $lines] times, not once"
        }
        if {![regexp {=\s*(\S+)\s*$} [lindex $lines 0] -> value] || ![charz::is_number $value]} {
            fail "$what: ${name}_$k is not a number: '[string trim [lindex $lines 0]]'"
        }
        lappend values $value
    }
    return $values
}

# The noise bench's circuit: every line after its title, up to .control
proc trnoise::bench_circuit {text} {
    set lines [split $text \n]
    set last [lsearch -regexp $lines {^\.control}]
    if {$last < 1} {
        error "no .control line"
    }
    return [lrange $lines 1 $last-1]
}

# Control block of the sizing deck: the bench's gain and densities, and the
# gain from each series source to out_x8
proc trnoise::sizing_control {} {
    variable devices
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        {echo "trnoise_enc: charge gain"} "ac dec 50 100 1g"]
    foreach node {x1 x8} {
        lappend lines "let re_$node = real(v(out_$node))" "let im_$node = imag(v(out_$node))"
    }
    foreach node {csa gain8} {
        lappend lines "let re_$node = real(v(xdut.${node}_out))" "let im_$node = imag(v(xdut.${node}_out))"
    }
    lappend lines "wrdata gain.txt re_x1 im_x1 re_x8 im_x8 re_csa im_csa re_gain8 im_gain8" "alter iin acmag=0"
    dict for {key device} $devices {
        lassign [split [dict get $device path] .] top cell
        set source "@v.$top.$cell.vnoise_[dict get $device instance]\[acmag\]"
        lappend lines "echo \"trnoise_enc: gain from the source at $key\"" "alter $source=1" \
            "ac dec 50 100 1g" "let h_$key = mag(v(out_x8))" "wrdata h_$key.txt h_$key" "alter $source=0"
    }
    lappend lines "alter iin acmag=1"
    foreach node {x8 x1} {
        lappend lines "echo \"trnoise_enc: densities at out_$node\"" "noise v(out_$node) iin dec 50 100 1g 1" \
            "setplot previous" "wrdata noise_$node.txt all"
    }
    lappend lines .endc .end
}

# White level, flicker k and exponent of a device's gate-referred density,
# each part holding its power through the window. The exponent is the slope
# of log density on log f, weighted by the part's power at each row.
proc trnoise::fit {frequencies gain flicker channel weights} {
    set to_gate 0.0
    set flicker_power 0.0
    set channel_power 0.0
    set sum 0.0
    set sum_x 0.0
    set sum_y 0.0
    set rows {}
    foreach f $frequencies h $gain fl $flicker ch $channel w $weights {
        set to_gate [expr {$to_gate + $w*$h*$h}]
        set flicker_power [expr {$flicker_power + $w*$fl*$fl}]
        set channel_power [expr {$channel_power + $w*$ch*$ch}]
        set c [expr {$w*$fl*$fl}]
        if {$c > 0 && $h > 0} {
            set x [expr {log($f)}]
            set y [expr {log($fl*$fl/($h*$h))}]
            lappend rows $c $x $y
            set sum [expr {$sum + $c}]
            set sum_x [expr {$sum_x + $c*$x}]
            set sum_y [expr {$sum_y + $c*$y}]
        }
    }
    if {!($sum > 0) || !($to_gate > 0)} {
        error "no flicker power or no gain through the window"
    }
    set mean_x [expr {$sum_x/$sum}]
    set mean_y [expr {$sum_y/$sum}]
    set sxy 0.0
    set sxx 0.0
    foreach {c x y} $rows {
        set sxy [expr {$sxy + $c*($x - $mean_x)*($y - $mean_y)}]
        set sxx [expr {$sxx + $c*($x - $mean_x)**2}]
    }
    set alpha [expr {-$sxy/$sxx}]
    if {!($alpha > 0 && $alpha < 2)} {
        error [format "flicker exponent %.3f is outside trnoise's 0 to 2" $alpha]
    }
    set shape 0.0
    foreach f $frequencies h $gain w $weights {
        set shape [expr {$shape + $w*$h*$h*$f**(-$alpha)}]
    }
    dict create white_v2_hz [expr {$channel_power/$to_gate}] k_v2 [expr {$flicker_power/$shape}] alpha $alpha
}

# trnoise's amplitudes for a density: white samples of rms na every step,
# linearly joined, have 2 na^2 step; the 1/f generator's one-sided density is
# 2 namp^2 step^(1 - alpha)/(2 pi f)^alpha
proc trnoise::amplitudes {source step_s} {
    dict with source {}
    dict create na_v [expr {sqrt($white_v2_hz/(2.0*$step_s))}] \
        namp_v [expr {sqrt($k_v2*(2.0*acos(-1))**$alpha/(2.0*$step_s**(1.0 - $alpha)))}]
}

# Density that trnoise makes at f, averaged over time: the samples' density
# under the straight join's sinc^4
proc trnoise::generated {frequency na namp alpha step_s} {
    set x [expr {acos(-1)*$frequency*$step_s}]
    set s [expr {abs(sin($x))}]
    expr {2.0*$step_s*($na**2*($s/$x)**4 + $namp**2*$s**(4.0 - $alpha)/(2.0**$alpha*$x**4))}
}

# Spec of a trnoise source
proc trnoise::spec {source step_s} {
    format "trnoise(%.6g %gn %.4f %.6g)" [dict get $source na_v] [expr {$step_s*1e9}] \
        [dict get $source alpha] [dict get $source namp_v]
}

# Size the sources from the sizing deck's tables
proc trnoise::size_sources {folder sizing step_s} {
    variable devices
    variable window_s
    variable ::measure::electron
    if {[catch {measure::noise_figures $folder $sizing tt $window_s} result]} {
        fail "noise figures: $result"
    }
    lassign $result figures tops

    # the sources must sit at the bench's three largest devices
    set largest [lsort [lmap rank {1 2 3} {dict get $tops x8 $rank device}]]
    set placed [lsort [lmap {key device} $devices {dict get $device path}]]
    if {$largest ne $placed} {
        fail "the bench's largest devices at x8 are [join $largest {, }], not [join $placed {, }]"
    }

    if {[catch {
        set noise [measure::read_sweep [file join $folder noise_x8.txt] "noise table"]
        set frequencies [measure::column $noise frequency "noise at x8"]
    } message]} {
        fail $message
    }
    set weights [measure::weights $frequencies [list measure::window_kernel $window_s] $window_s]
    set gain [expr {[dict get $figures gain_x8_v_pc]*1e12}]
    set sources [dict create]
    dict for {key device} $devices {
        set pattern "^onoise\\.m\\.[string map {. \\.} [dict get $device path]]\\.m\[^.\]+\$"
        set names [lsearch -all -inline -regexp [dict keys $noise] $pattern]
        if {[llength $names] != 1} {
            fail "noise at x8: [llength $names] total vectors of [dict get $device path], not one"
        }
        set total [lindex $names 0]
        if {[catch {
            set table [measure::read_sweep [file join $folder h_$key.txt] "gain table"]
            if {[measure::column $table frequency "gain from $key"] ne $frequencies} {
                error "the gain from $key and the noise differ in frequency"
            }
            set h [measure::column $table h_$key "gain from $key"]
            set source [fit $frequencies $h [measure::column $noise $total.1overf "noise at x8"] \
                [measure::column $noise $total.id "noise at x8"] $weights]
        } message]} {
            fail "$key: $message"
        }
        set source [dict merge $source [amplitudes $source $step_s]]

        # ENC of the device, of its fit and of what trnoise makes of the fit
        dict with source {}
        set fitted {}
        set made {}
        foreach f $frequencies gain_f $h {
            lappend fitted [expr {sqrt(($white_v2_hz + $k_v2*$f**(-$alpha)))*$gain_f}]
            lappend made [expr {sqrt([generated $f $na_v $namp_v $alpha $step_s])*$gain_f}]
        }
        set to_e [expr {1.0/($gain*$electron)}]
        set power [measure::window_power $weights [measure::column $noise $total "noise at x8"]]
        dict set source enc_noise_e [expr {sqrt($power)*$to_e}]
        dict set source enc_fit_e [expr {sqrt([measure::window_power $weights $fitted])*$to_e}]
        dict set source enc_generated_e [expr {sqrt([measure::window_power $weights $made])*$to_e}]

        # densities at a few frequencies, the table's against the fit's
        set densities {}
        foreach at {1e5 1e6 1e7} {
            set index [lsearch -sorted -real -bisect $frequencies $at]
            set f [lindex $frequencies $index]
            set table_v2 [expr {([lindex [measure::column $noise $total "noise at x8"] $index]/[lindex $h $index])**2}]
            lappend densities [format "%.3g Hz %.3g (fit %.3g)" $f $table_v2 [expr {$white_v2_hz + $k_v2*$f**(-$alpha)}]]
        }
        puts [format "trnoise_enc: %s white %.3g V^2/Hz (%.3g nV/rtHz), flicker %.3g V^2/f^%.3f, trnoise %s" \
            $key $white_v2_hz [expr {sqrt($white_v2_hz)*1e9}] $k_v2 $alpha [spec $source $step_s]]
        puts "trnoise_enc: $key gate-referred V^2/Hz at [join $densities {, }]"
        puts [format "trnoise_enc: %s ENC %.0f e- from .noise, %.0f from the fit, %.0f from trnoise's spectrum" \
            $key [dict get $source enc_noise_e] [dict get $source enc_fit_e] [dict get $source enc_generated_e]]
        dict set sources $key $source
    }
    list $figures $sources
}

# Lone sources, lone_count copies of each, sampled at their breakpoints and
# halfway between
proc trnoise::lone_deck {folder sources step_s seed title} {
    variable timing
    variable lone_count
    set lines [list $title]
    dict for {key source} $sources {
        for {set k 1} {$k <= $lone_count} {incr k} {
            lappend lines "vlone_${key}_$k lone_${key}_$k 0 dc 0 [spec $source $step_s]" ".save v(lone_${key}_$k)"
        }
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set rndseed=$seed" \
        "tran [expr {$step_s*0.5e9}]n [dict get $timing stop]u" linearize "wrdata lone.txt all" .endc .end
    charz::write_file [file join $folder run.sp] [join $lines \n]\n
}

# Columns of a wrdata table whose first vector is time, by name with v() taken off
proc trnoise::read_time_table {path} {
    set lines [split [read_file $path] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        fail "$path: header does not start with time"
    }
    set names [lmap name $names {regsub {^v\((.*)\)$} $name {\1}}]
    set columns [dict create]
    set rows 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != [llength $names]} {
            fail "$path: garbled row [expr {$rows + 2}], [llength $words] values for [llength $names] vectors"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                fail "$path: row [expr {$rows + 2}]: '$word' is not a number"
            }
            dict lappend columns $name $word
        }
        incr rows
    }
    return $columns
}

# One-sided periodogram of a record under a Hann window, V^2/Hz a bin
proc trnoise::periodogram {record sample_s} {
    set count [llength $record]
    set mean [expr {[tcl::mathop::+ {*}$record]/double($count)}]
    set windowed {}
    set power 0.0
    set n 0
    foreach value $record {
        set w [expr {0.5*(1.0 - cos(2.0*acos(-1)*$n/$count))}]
        lappend windowed [expr {($value - $mean)*$w}]
        set power [expr {$power + $w*$w}]
        incr n
    }
    lmap bin [lrange [math::fourier::dft $windowed] 0 [expr {$count/2}]] {
        lassign $bin re im
        expr {2.0*$sample_s*($re*$re + $im*$im)/$power}
    }
}

# Density of trnoise's samples at f: white, and the fractional filter's
# flicker with its aliases
proc trnoise::sampled {frequency na namp alpha step_s} {
    set s [expr {abs(sin(acos(-1)*$frequency*$step_s))}]
    expr {2.0*$step_s*($na**2 + $namp**2/(2.0*$s)**$alpha)}
}

# Check each source alone: its samples' spectrum against trnoise's density in
# a few bands, and the straight join between samples
proc trnoise::lone_check {folder sources step_s} {
    variable lone_count
    variable lone_start_s
    variable lone_bands_mhz
    variable lone_limit
    variable timing
    set columns [read_time_table [file join $folder lone.txt]]
    set first [expr {2*int(ceil($lone_start_s/$step_s))}]
    set points [expr {2**int(floor(log(([dict get $timing stop]*1e-6 - $lone_start_s)/$step_s)/log(2)))}]
    set bin_hz [expr {1.0/($points*$step_s)}]
    set rows {}
    set misses {}
    dict for {key source} $sources {
        set sum {}
        set join_error 0.0
        set squares 0.0
        for {set k 1} {$k <= $lone_count} {incr k} {
            if {![dict exists $columns lone_${key}_$k]} {
                fail "$folder/lone.txt: no vector lone_${key}_$k"
            }
            set values [lrange [dict get $columns lone_${key}_$k] $first [expr {$first + 2*$points}]]
            if {[llength $values] != 2*$points + 1} {
                fail "$folder/lone.txt: lone_${key}_$k has [llength $values] points from row $first, not [expr {2*$points + 1}]"
            }
            set record {}
            for {set i 0} {$i < 2*$points} {incr i 2} {
                set left [lindex $values $i]
                lappend record $left
                set middle [expr {[lindex $values $i+1] - 0.5*($left + [lindex $values $i+2])}]
                set join_error [expr {max($join_error, abs($middle))}]
                set squares [expr {$squares + $left*$left}]
            }
            set spectrum [periodogram $record $step_s]
            if {$sum eq ""} {
                set sum $spectrum
            } else {
                set sum [lmap a $sum b $spectrum {expr {$a + $b}}]
            }
        }
        set rms [expr {sqrt($squares/($lone_count*$points))}]
        if {$join_error > 1e-3*$rms} {
            lappend misses [format "%s strays %.3g V from the straight join of its samples (rms %.3g V)" $key $join_error $rms]
        }

        # expected periodogram: the density under the Hann window's three bins
        dict with source {}
        set ratios {}
        foreach band $lone_bands_mhz {
            set measured 0.0
            set model 0.0
            set bins 0
            for {set bin 1} {$bin < $points/2} {incr bin} {
                set f [expr {$bin*$bin_hz}]
                if {$f >= $band*1e6/sqrt(2.0) && $f < $band*1e6*sqrt(2.0)} {
                    set density [lmap b [list [expr {max($bin - 1, 0.5)}] $bin [expr {$bin + 1}]] {
                        sampled [expr {$b*$bin_hz}] $na_v $namp_v $alpha $step_s
                    }]
                    lassign $density below at above
                    set measured [expr {$measured + [lindex $sum $bin]/$lone_count}]
                    set model [expr {$model + ($below + 4.0*$at + $above)/6.0}]
                    incr bins
                }
            }
            if {$bins == 0} {
                fail "lone check: no bin in the band at $band MHz"
            }
            set ratio [expr {$measured/$model}]
            set sigma [expr {1.0/sqrt($lone_count*$bins)}]
            lappend ratios [format "%g MHz %.3f" $band $ratio]
            lappend rows [list $key $band [format %.4g [expr {$measured/$bins}]] [format %.4g [expr {$model/$bins}]] \
                [format %.3f $ratio] [format %.3f $sigma]]
            if {abs($ratio - 1.0) > $lone_limit} {
                lappend misses [format "%s at %g MHz has %.3g V^2/Hz against trnoise's %.3g, a ratio of %.3f (sigma %.3f)" \
                    $key $band [expr {$measured/$bins}] [expr {$model/$bins}] $ratio $sigma]
            }
        }
        puts "trnoise_enc: lone $key, samples' density over trnoise's: [join $ratios {, }];\
            straight join within [format %.2g $join_error] V"
    }
    if {[llength $misses]} {
        fail "lone check: [join $misses {; }]"
    }
    return $rows
}

# Supplies, reset, window and gate, shared by every channel of a deck
proc trnoise::event_lines {params} {
    variable timing
    variable edge_us
    set lines [list $params "vdd vdd 0 {vdd}" "vss vss 0 0" "vbias bias_supply 0 {vdd}" "vcode code 0 {vdd}"]
    foreach name {rst_csa rst_int gate} {
        set at [dict get $timing $name]
        lappend lines "v$name $name 0 pwl 0 {vdd} ${at}u {vdd} [expr {$at + $edge_us}]u 0"
    }
    return $lines
}

# One channel k wired as the bench's xdut, with its own iref, Cd and loads
proc trnoise::channel_lines {xdut k} {
    set words [regexp -all -inline {\S+} $xdut]
    set map [dict create in in_$k iref iref_$k out_x1 out_x1_$k out_x8 out_x8_$k]
    set ports [lmap word [lrange $words 1 end] {
        expr {[dict exists $map $word] ? [dict get $map $word] : $word}
    }]
    list "iref_$k bias_supply iref_$k {iref_ua*iref_low*1u}" "x$k $ports" "cd_$k in_$k 0 {cd_pf*1p}" \
        "cl_x1_$k out_x1_$k 0 {load_pf*1p}" "cl_x8_$k out_x8_$k 0 {load_pf*1p}"
}

# A deck of count channels read at the end of the hold
proc trnoise::channel_deck {folder title cards includes circuit count extra control} {
    variable timing
    set params [lsearch -inline -regexp $circuit {^\.param\s}]
    foreach name {vdd iref_ua iref_low cd_pf load_pf} {
        if {![regexp "\\m$name=" $params]} {
            fail "benches/noise.sp: its .param line has no $name"
        }
    }
    set xdut [lsearch -all -inline -regexp $circuit {^xdut\s}]
    if {[llength $xdut] != 1} {
        fail "benches/noise.sp: [llength $xdut] xdut lines, not one"
    }
    set lines [list $title {*}$cards {*}$includes {*}[event_lines $params]]
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines {*}[channel_lines [lindex $xdut 0] $k]
    }
    set outputs {}
    set reads {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend outputs out_x8_$k
        lappend reads "meas tran held_$k find v(out_x8_$k) at=[dict get $timing read]u"
    }
    lappend lines {*}$extra .control "set num_threads=1" {*}$control "save [join $outputs]" \
        "tran 1n [dict get $timing stop]u" {*}$reads
    lappend lines .endc .end
    charz::write_file [file join $folder run.sp] [join $lines \n]\n
}

# Edges and the stop must lie off the noise grid
proc trnoise::check_grid {step_s} {
    variable timing
    variable edge_us
    set times [list [dict get $timing stop]]
    foreach name {rst_csa rst_int gate} {
        lappend times [dict get $timing $name] [expr {[dict get $timing $name] + $edge_us}]
    }
    foreach time $times {
        set steps [expr {$time*1e-6/$step_s}]
        if {abs($steps - round($steps)) < 0.1} {
            fail "an edge at $time us lies on the ${step_s} s grid of the noise, where ngspice stops"
        }
    }
}

# Does a seed repeat trnoise's draws? Three small runs answer it.
proc trnoise::seed_check {work sources step_s seed} {
    variable timing
    set runs {}
    foreach {name value} [list first $seed again $seed next [expr {$seed + 1}]] {
        set folder [file join $work seed_$name]
        set lines [list "* trnoise seed $value" "vseed seed 0 dc 0 [spec [dict get $sources gain8] $step_s]" \
            .control "set rndseed=$value" "tran 2n [dict get $timing stop]u"]
        foreach k {1 2 3} {
            lappend lines "meas tran draw_$k find v(seed) at=[expr {0.5*$k}]u"
        }
        lappend lines .endc .end
        charz::write_file [file join $folder run.sp] [join $lines \n]\n
        dict set runs $name [log_values [run $folder "seed check, seed $value"] draw 3 "seed check"]
    }
    set repeats [expr {[dict get $runs first] eq [dict get $runs again]}]
    set differs [expr {[dict get $runs first] ne [dict get $runs next]}]
    if {$repeats} {
        puts "trnoise_enc: seed $seed gave the same draws twice, seed [expr {$seed + 1}] [expr {$differs ? "other" : "the same"}] draws"
    } else {
        puts "trnoise_enc: seed $seed gave different draws in two runs ([dict get $runs first] and\
            [dict get $runs again]), so ngspice's trnoise does not follow set rndseed and the windows cannot be repeated"
    }
    return $repeats
}

# Mean and sample standard deviation
proc trnoise::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a spread needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values]/double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    list $mean [expr {sqrt($squares/($count - 1))}]
}

proc trnoise::main {root argv} {
    variable devices
    variable timing
    variable charge_pc
    variable agreement
    variable lone_count
    variable ::measure::electron
    set started [clock seconds]

    # read the options
    set options [dict create -decks 10 -channels 5 -seed 1 -step_ns 4 \
        -netlists [file join $root netlists] -work [file join $root build runs trnoise_enc] \
        -out [file join $root doc runs trnoise_enc.csv]]
    set usage "usage: trnoise_enc.tcl \[-decks N\] \[-channels N\] \[-seed N\] \[-step_ns NS\] \[-netlists DIR\] \[-work DIR\] \[-out FILE\]"
    if {[llength $argv] % 2} {
        fail $usage
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            fail "unknown option $key; $usage"
        }
        dict set options $key $value
    }
    dict with options {}
    foreach {key least} {-decks 1 -channels 1 -seed 1} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $least} {
            fail "$key must be a whole number of $least or more, not '$value'"
        }
    }
    if {${-decks}*${-channels} < 2} {
        fail "an rms needs two windows or more"
    }
    if {![string is double -strict ${-step_ns}] || !(${-step_ns} > 0)} {
        fail "-step_ns must be a positive number, not '${-step_ns}'"
    }
    set step_s [expr {${-step_ns}*1e-9}]
    check_grid $step_s
    set work [file normalize ${-work}]
    set out_path [file normalize ${-out}]

    # read the kit, the tt corner and the bench
    if {[catch {
        set setup [charz::corner_set [file join $root signoff channel.limits.toml] \
            [file join $root spec crossings.toml]]
        set kit [charz::kit_models [dict get $setup kit]]
    } message]} {
        fail $message
    }
    set typical ""
    foreach corner [dict get $setup corners] {
        if {[dict get $corner name] eq "tt"} {
            set typical $corner
        }
    }
    if {$typical eq "" || [dict get $typical process] ne "tt"} {
        fail "no corner named tt with process tt"
    }
    set cards [list ".lib [file join $kit sky130.lib.spice] tt" ".temp [dict get $typical temp]"]
    if {[catch {bench_circuit [read_file [file join $root benches noise.sp]]} circuit]} {
        fail "benches/noise.sp: $circuit"
    }

    # size the sources from .noise of the bench with them in series, silent
    set folder [file join $work sizing]
    file mkdir $folder
    set silent [dict map {key device} $devices {string cat "ac 0"}]
    set includes [write_netlists ${-netlists} [file join $folder netlists] $silent]
    charz::write_file [file join $folder .spiceinit] "set enable_noisy_r\n"
    charz::write_file [file join $folder run.sp] \
        [join [list "* noise bench at tt with a silent source at each largest device" {*}$cards {*}$includes \
            {*}$circuit {*}[sizing_control]] \n]\n
    run $folder "the noise bench with the series sources"
    lassign [size_sources $folder [file join $root sizing channel.tcl] $step_s] figures sources
    set specs [dict map {key source} $sources {spec $source $step_s}]
    set includes [write_netlists ${-netlists} [file join $work netlists] $specs]

    # check the sources alone, and whether a seed repeats them
    set folder [file join $work lone]
    lone_deck $folder $sources $step_s ${-seed} "* trnoise sources alone, $lone_count of each"
    run $folder "the lone sources"
    set lone_rows [lone_check $folder $sources $step_s]
    set repeats [seed_check $work $sources $step_s ${-seed}]

    # charge gain at the end of the hold, the noise switched off
    set folder [file join $work gain]
    set pulse "iq 0 in_1 pulse 0 {$charge_pc*1e-12/5n} [dict get $timing rst_int]u 1n 1n 4n 1"
    channel_deck $folder "* x8 charge gain at tt, trnoise off" $cards $includes $circuit 2 [list $pulse] {"set notrnoise"}
    set log [run $folder "the gain deck"]
    if {[string match "*1/f noise values*" $log]} {
        fail "the gain deck made 1/f noise although notrnoise is set"
    }
    lassign [log_values $log held 2 "gain deck"] event base
    set gain_v_c [expr {abs($event - $base)/($charge_pc*1e-12)}]
    puts [format "trnoise_enc: x8 gain at the end of the hold %.4f V/pC (the bench's .ac at the window's end %.4f), base %.4f V" \
        [expr {$gain_v_c*1e-12}] [dict get $figures gain_x8_v_pc] $base]

    # windows, one seed a deck
    set held {}
    set samples {}
    for {set deck 0} {$deck < ${-decks}} {incr deck} {
        set seed [expr {${-seed} + $deck}]
        set folder [file join $work noise_$seed]
        channel_deck $folder "* x8 held output at tt with trnoise, seed $seed" $cards $includes $circuit \
            ${-channels} {} [list "set rndseed=$seed"]
        set values [log_values [run $folder "noise deck [expr {$deck + 1}] of ${-decks}, seed $seed"] \
            held ${-channels} "noise deck, seed $seed"]
        set k 0
        foreach value $values {
            incr k
            lappend samples "$seed,$k,$value"
        }
        lappend held {*}$values
        if {[llength $held] >= 2} {
            lassign [spread $held] mean sigma
            puts [format "trnoise_enc: %d windows, rms %.1f e-" [llength $held] [expr {$sigma/($gain_v_c*$electron)}]]
        }
    }
    charz::write_file [file join $work windows.csv] [join [list seed,channel,held_x8_v {*}$samples] \n]\n

    # transient ENC against the bench's
    lassign [spread $held] mean sigma
    set count [llength $held]
    set enc_tran [expr {$sigma/($gain_v_c*$electron)}]
    set enc_tran_sigma [expr {$enc_tran/sqrt(2.0*($count - 1))}]
    set enc_noise [expr {sqrt([tcl::mathop::+ {*}[lmap rank {1 2 3} {expr {[dict get $figures enc_x8_top${rank}_e]**2}}]])}]
    set enc_generated [expr {sqrt([tcl::mathop::+ {*}[lmap {key source} $sources {expr {[dict get $source enc_generated_e]**2}}]])}]
    set ratio [expr {$enc_tran/$enc_noise}]
    set ratio_sigma [expr {$enc_tran_sigma/$enc_noise}]
    set within [expr {abs($ratio - 1.0) <= $agreement}]
    puts [format "trnoise_enc: mean held %.4f V against the noiseless %.4f V (standard error %.2f mV)" \
        $mean $base [expr {$sigma/sqrt($count)*1e3}]]
    puts [format "trnoise_enc: enc_x8_trnoise_e = %.0f +- %.0f e- over %d windows" $enc_tran $enc_tran_sigma $count]
    puts [format "trnoise_enc: enc_x8_top1..3 in quadrature = %.0f e- (.noise), %.0f e- from trnoise's spectrum of the fits" \
        $enc_noise $enc_generated]
    puts [format "trnoise_enc: ratio %.3f +- %.3f, %s the %.0f %% the acceptance allows" $ratio $ratio_sigma \
        [expr {$within ? "within" : "outside"}] [expr {100*$agreement}]]

    # write the table whole, then move it into place
    set minutes [expr {([clock seconds] - $started)/60.0}]
    set header [list \
        "# x8 ENC at tt in e-: the noise bench's .noise ENC of its three largest devices at x8 against the rms of held x8 outputs with trnoise sources at their gates" \
        "# generated by `tclsh doc/runs/trnoise_enc.tcl[expr {[llength $argv] ? " [join $argv]" : ""}]` in [format %.0f $minutes] minutes; circuit and codes from benches/noise.sp, ENC by lib/measure" \
        [format "# sources: white plus k/f^alpha gate-referred density holding each part's power through the 200 ns window, trnoise step %g ns; %d windows from %d decks, seeds %d to %d, %s" \
            ${-step_ns} $count ${-decks} ${-seed} [expr {${-seed} + ${-decks} - 1}] \
            [expr {$repeats ? "a seed repeats the draws" : "ngspice's trnoise did not repeat its draws for a repeated seed, so the windows cannot be repeated"}]] \
        [format "# events: rst_csa opens at %s us, rst_int at %s us, gate at %s us, outputs read at %s us; gain %.4f V/pC at the read from a %.1f pC charge (bench .ac %.4f V/pC at the window's end)" \
            [dict get $timing rst_csa] [dict get $timing rst_int] [dict get $timing gate] [dict get $timing read] \
            [expr {$gain_v_c*1e-12}] $charge_pc [dict get $figures gain_x8_v_pc]] \
        "part,white_v2_hz,flicker_k_v2,alpha,na_v,namp_v,enc_noise_e,enc_generated_e,enc_trnoise_e,sigma_e,windows"]
    set rows {}
    dict for {key source} $sources {
        dict with source {}
        lappend rows [join [list $key [format %.4g $white_v2_hz] [format %.4g $k_v2] [format %.4f $alpha] \
            [format %.4g $na_v] [format %.4g $namp_v] [format %.0f $enc_noise_e] [format %.0f $enc_generated_e] "" "" ""] ,]
    }
    lappend rows [join [list three_devices "" "" "" "" "" [format %.0f $enc_noise] [format %.0f $enc_generated] \
        [format %.0f $enc_tran] [format %.0f $enc_tran_sigma] $count] ,]
    charz::write_file $out_path.part [join [concat $header $rows] \n]\n
    file rename -force $out_path.part $out_path
    charz::write_file [file join $work lone_check.csv] \
        [join [list part,band_mhz,measured_v2_hz,expected_v2_hz,ratio,sigma {*}[lmap row $lone_rows {join $row ,}]] \n]\n
    puts "trnoise_enc: wrote $out_path in [format %.0f $minutes] minutes"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trnoise::main $root $argv
}

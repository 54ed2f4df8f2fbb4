# Noise bench figure tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
lappend auto_path [file join $root lib]
package require measure

set scratch [file join $root build tests measure]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1)}]
set electron 1.602176634e-19
set euler 0.5772156649015329
set window 200e-9
set tau 80e-9
set cf 10e-12
set ratio 2.0
set en 2e-9
set flicker_v2 1e-12
set sweep {}
for {set k 0} {$k <= 350} {incr k} {
    lappend sweep [expr {100.0*10**($k/50.0)}]
}

# Exponential integral Ei of a real x, by its series
proc ei {x} {
    set sum [expr {$::euler + log(abs($x))}]
    set term 1.0
    for {set n 1} {$n < 200} {incr n} {
        set term [expr {$term*$x/$n}]
        set sum [expr {$sum + $term/$n}]
    }
    return $sum
}

# A table in the form of ngspice's wrdata: header, then a row a frequency
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names "  "]"
    foreach row $rows {
        puts $channel " [join [lmap v $row {format %.8e $v}] "  "]"
    }
    close $channel
}

# Gain table of an ideal chain: Cf, then C1/C2 through R1 C1, into C2
proc gain_rows {frequencies} {
    lmap f $frequencies {
        set w [expr {2.0*$::pi*$f}]
        set imaginary [expr {-$::ratio/$::cf/($w*(1.0 + ($w*$::tau)**2))}]
        set real [expr {-$::ratio/$::cf*$::tau/(1.0 + ($w*$::tau)**2)}]
        list $f $real $imaginary $real $imaginary
    }
}

# Noise table of one source at the branch input, split in two devices of
# the csa (shares a and 1 - a of its power) and shaped by the branch
proc noise_rows {frequencies density share} {
    lmap f $frequencies {
        set w [expr {2.0*$::pi*$f}]
        set power [expr {[{*}$density $f]*$::ratio**2/(1.0 + ($w*$::tau)**2)}]
        set a [expr {sqrt($share*$power)}]
        set b [expr {sqrt((1.0 - $share)*$power)}]
        list $f [expr {sqrt($power)}] $a $a 0.0 $b 0.0 $b
    }
}
set noise_names {frequency onoise_spectrum
    onoise.m.xdut.xcsa.xmin.msky130_fd_pr__pfet_01v8_lvt
    onoise.m.xdut.xcsa.xmin.msky130_fd_pr__pfet_01v8_lvt.id
    onoise.m.xdut.xcsa.xmin.msky130_fd_pr__pfet_01v8_lvt.1overf
    onoise_r.xdut.xgain8.xr0.x0.rbody
    onoise_r.xdut.xgain8.xr0.x0.rbody_1overf
    onoise_r.xdut.xgain8.xr0.x0.rbody_thermal}
proc white {f} {expr {$::en**2}}
proc flicker {f} {expr {$::flicker_v2/$f}}

# The sizer's terms that .noise can't show, at a made-up gain
set prediction {gain_x8_v_pc 0.2 terms_x8 {kt_c2 300 gain8_reset 0 csa_reset 0 hold 400}}

proc figures_of {name density share {frequencies {}}} {
    if {$frequencies eq ""} {
        set frequencies $::sweep
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_table [file join $folder gain.txt] {frequency re_x8 im_x8 re_x1 im_x1} [gain_rows $frequencies]
    write_table [file join $folder noise_x8.txt] $::noise_names [noise_rows $frequencies $density $share]
    set gain [measure::read_sweep [file join $folder gain.txt] "gain table"]
    set noise [measure::read_sweep [file join $folder noise_x8.txt] "noise table"]
    measure::output_figures x8 $gain $noise $::window $::prediction $name
}

set x [expr {$window/$tau}]
set settled [expr {1.0 - exp(-$x)}]
set signal [expr {$ratio/$cf*$settled}]

test measure-white {white source at the branch input: ENC within 1 % of en Cf/(q sqrt(2 tau (1 - e^-x)))} -body {
    puts "measure tests: white source through the ideal chain"
    lassign [figures_of white white 0.7] figures
    set expected [expr {$en*$cf/($electron*sqrt(2.0*$tau*$settled))}]
    puts "    enc_x8_noise_e [dict get $figures enc_x8_noise_e] against $expected"
    list [near [dict get $figures enc_x8_noise_e] $expected 0.01] \
        [near [dict get $figures gain_x8_v_pc] [expr {$signal*1e-12}] 0.01]
} -result {1 1}

test measure-flicker {1/f source at the branch input: ENC within 1 % of sqrt(2 K F(x)), F = gamma + ln x - (e^-x Ei(x) + e^x Ei(-x))/2} -body {
    puts "measure tests: 1/f source through the ideal chain"
    lassign [figures_of flicker flicker 0.7] figures
    set f_x [expr {$euler + log($x) - (exp(-$x)*[ei $x] + exp($x)*[ei [expr {-$x}]])/2.0}]
    set expected [expr {sqrt(2.0*$flicker_v2*$ratio**2*$f_x)/$signal/$electron}]
    puts "    enc_x8_noise_e [dict get $figures enc_x8_noise_e] against $expected"
    near [dict get $figures enc_x8_noise_e] $expected 0.01
} -result 1

test measure-collection {the ideal chain collects 1 - e^-(t/tau): 63 % at tau, and 1 - e^-x by the window's end} -body {
    lassign [figures_of collect white 0.5] figures
    list [near [dict get $figures t63_x8_ns] [expr {$tau*1e9}] 0.01] \
        [near [dict get $figures collected_x8_pct] [expr {100.0*$settled}] 0.01]
} -result {1 1}

test measure-cells {each cell's ENC is its devices' share of the total, within the 0.14 % above the sweep} -body {
    lassign [figures_of cells white 0.8] figures
    set total [dict get $figures enc_x8_noise_e]
    list [near [dict get $figures enc_x8_csa_e] [expr {$total*sqrt(0.8)}] 2e-3] \
        [near [dict get $figures enc_x8_gain8_e] [expr {$total*sqrt(0.2)}] 2e-3]
} -result {1 1}

test measure-largest-both-orders {the largest device ranks first whichever column comes first} -body {
    lassign [figures_of larger_first white 0.8] - tops_a
    lassign [figures_of larger_second white 0.2] - tops_b
    list [dict get $tops_a 1 device] [dict get $tops_a 2 device] \
        [dict get $tops_b 1 device] [dict get $tops_b 2 device]
} -result {xdut.xcsa.xmin xdut.xgain8.xr0 xdut.xgain8.xr0 xdut.xcsa.xmin}

test measure-parts {a MOS's 1/f and channel parts and a resistor's thermal part are reported apart} -body {
    lassign [figures_of parts white 0.8] figures
    set total [dict get $figures enc_x8_noise_e]
    list [near [dict get $figures enc_x8_top1_channel_e] [expr {$total*sqrt(0.8)}] 2e-3] \
        [dict get $figures enc_x8_top1_flicker_e] \
        [near [dict get $figures enc_x8_top2_channel_e] [expr {$total*sqrt(0.2)}] 2e-3]
} -result {1 0.0 1}

test measure-reset-terms {the sizer's reset and hold terms are referred by the bench's gain and added in quadrature} -body {
    lassign [figures_of resets white 0.5] figures
    set scale [expr {0.2e-12/([dict get $figures gain_x8_v_pc]*1e-12)}]
    set sum [expr {sqrt([dict get $figures enc_x8_noise_e]**2 + (300*$scale)**2 + (400*$scale)**2)}]
    list [near [dict get $figures enc_x8_kt_c2_e] [expr {300*$scale}] 1e-9] \
        [near [dict get $figures enc_x8_hold_e] [expr {400*$scale}] 1e-9] \
        [near [dict get $figures enc_x8_e] $sum 1e-9]
} -result {1 1 1}

# ---- inputs that must fail ----

test measure-garbled {a garbled number in a noise table fails with its file and line} -body {
    set path [file join $scratch garbled.txt]
    write_table $path $noise_names [noise_rows $sweep white 0.5]
    set lines [split [read_file $path] \n]
    lset lines 20 [string map {e-0 x-0} [lindex $lines 20]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    failure {measure::read_sweep $path "noise table"}
} -match glob -result {*garbled.txt:21: noise table: garbled line, '*' is not a number}

test measure-short-row {a row with a value missing fails} -body {
    set path [file join $scratch short_row.txt]
    set rows [noise_rows $sweep white 0.5]
    lset rows 40 [lrange [lindex $rows 40] 0 end-1]
    write_table $path $noise_names $rows
    failure {measure::read_sweep $path "noise table"}
} -match glob -result {*short_row.txt:42: noise table: garbled line, 7 values for 8 vectors}

test measure-short-table {a table of 99 rows, one fewer than the least, fails; 100 rows are read} -body {
    set path [file join $scratch short.txt]
    write_table $path $noise_names [noise_rows [lrange $sweep 0 98] white 0.5]
    set short [failure {measure::read_sweep $path "noise table"}]
    write_table $path $noise_names [noise_rows [lrange $sweep 0 99] white 0.5]
    list $short [llength [dict get [measure::read_sweep $path "noise table"] frequency]]
} -match glob -result {{*short.txt: noise table: 99 rows, fewer than 100} 100}

test measure-missing {a missing table, and one with no header, fail} -body {
    set path [file join $scratch headless.txt]
    set channel [open $path w]
    puts $channel " 1.0e+02  1.0e-09"
    close $channel
    list [failure {measure::read_sweep [file join $scratch none.txt] "noise table"}] \
        [failure {measure::read_sweep $path "noise table"}]
} -match glob -result {{*none.txt: no such noise table} {*headless.txt:1: noise table: header '*' does not start with frequency}}

test measure-gap {a sweep with a gap wider than a ratio of 1.1 fails} -body {
    set frequencies [lreplace $sweep 100 101]
    failure {figures_of gap white 0.5 $frequencies}
} -match glob -result {*gain.txt: gain table: a gap from * to * Hz, wider than a ratio of 1.1}

test measure-ends {a sweep that stops where the noise is flat, or with 1.4 % of it above, fails; to 1 GHz (0.14 %) it is read} -body {
    set flat [failure {figures_of flat white 0.5 [lrange $sweep 0 200]}]
    set early [failure {figures_of early white 0.5 [lrange $sweep 0 300]}]
    lassign [figures_of fallen white 0.5] figures
    list $flat $early [dict exists $figures enc_x8_e]
} -match glob -result {{flat: the noise at x8 does not fall faster than 1/f at the sweep's end} {early: 1.4* % of the noise at x8 lies above the sweep} 1}

test measure-parts-add-up {devices adding to 2 % less than the total fail; 0.5 % less is read} -body {
    set results {}
    foreach {name missing} {lost 0.02 kept 0.005} {
        set folder [file join $scratch $name]
        file mkdir $folder
        write_table [file join $folder gain.txt] {frequency re_x8 im_x8 re_x1 im_x1} [gain_rows $sweep]
        set rows [lmap row [noise_rows $sweep white 0.5] {
            lset row 1 [expr {[lindex $row 1]/sqrt(1.0 - $missing)}]
        }]
        write_table [file join $folder noise_x8.txt] $noise_names $rows
        set gain [measure::read_sweep [file join $folder gain.txt] "gain table"]
        set noise [measure::read_sweep [file join $folder noise_x8.txt] "noise table"]
        lappend results [failure {measure::output_figures x8 $gain $noise $window $prediction $name}]
    }
    list [lindex $results 0] [string match {no error} [lindex $results 1]]
} -match glob -result {{lost: the devices' noise at x8 adds to * V^2, the total is * V^2} 1}

test measure-outside {noise from a device outside the channel, or of a kind not read, fails} -body {
    list [failure {measure::noise_vector onoise_r.rdc_extra}] \
        [failure {measure::noise_vector onoise.d.xdut.xcsa.d1.dsky130_fd_pr__diode_pw2nd_05v5}]
} -result {{noise vector 'onoise_r.rdc_extra' is neither a MOS's nor a resistor's of the channel} {noise vector 'onoise.d.xdut.xcsa.d1.dsky130_fd_pr__diode_pw2nd_05v5' is neither a MOS's nor a resistor's of the channel}}

test measure-no-prediction {a sizing file without the corner's prediction fails} -body {
    failure {measure::prediction [file join $root sizing channel.tcl] nokit_corner}
} -match glob -result {*channel.tcl: no chain prediction at corner 'nokit_corner'}

cleanupTests

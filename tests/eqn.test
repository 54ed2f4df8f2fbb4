# Equation layer tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
source [file join $tests_dir helpers.tcl]
set scratch [file join $root build tests eqn]
set bookend [file join $root bin bookend]
lappend auto_path [file join $root lib]
package require eqn
package require charz

file delete -force $scratch
file mkdir $scratch

# Run bookend, return exit status and output
proc bookend {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::bookend {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# A figure held to a document's value: within the tolerance and not listed,
# or outside it and listed as a miss in signoff/pending
proc held_or_listed {value expected tolerance key} {
    set inside [near $value $expected $tolerance]
    set listed [expr {$key in [pending_keys]}]
    set off [format "%+.1f %%" [expr {100.0*($value/$expected - 1.0)}]]
    if {$inside && !$listed} {
        return ok
    }
    if {!$inside && $listed} {
        puts "    listed miss $key: $value against $expected ($off)"
        return ok
    }
    if {$inside} {
        return "$key is met ($off) but still listed in signoff/pending"
    }
    return "$value is $off off $expected and $key is not listed in signoff/pending"
}

# White noise through the R1-C1 branch and the gated window, simulated in
# time with a fixed seed: the charge that crosses the branch over a window is
# C1 times the change of the voltage on C1, so that change is the output
proc transient_enc {density_v2_hz tau_s window_s cf_f gain windows seed} {
    set steps [expr {int(round(40.0*$window_s/$tau_s))}]
    set dt [expr {$window_s/$steps}]
    set sigma [expr {sqrt($density_v2_hz/(2.0*$dt))}]
    set decay [expr {exp(-$dt/$tau_s)}]
    set pi [expr {acos(-1)}]
    expr {srand($seed)}

    set capacitor 0.0
    set sum 0.0
    set squares 0.0
    for {set w -5} {$w < $windows} {incr w} {
        set start $capacitor
        for {set i 0} {$i < $steps} {incr i} {
            set u [expr {1.0 - rand()}]
            set source [expr {$sigma*sqrt(-2.0*log($u))*cos(2.0*$pi*rand())}]
            set capacitor [expr {$source + ($capacitor - $source)*$decay}]
        }
        if {$w >= 0} {
            set change [expr {$capacitor - $start}]
            set sum [expr {$sum + $change}]
            set squares [expr {$squares + $change**2}]
        }
    }
    set variance [expr {$squares/$windows - ($sum/$windows)**2}]
    set settled [expr {1.0 - exp(-$window_s/$tau_s)}]
    eqn::electrons [expr {sqrt($variance)*$cf_f/($gain*$settled)}]
}

# Base point of the hand-sized budget, without its comment lines
proc hand_point {} {
    set lines [charz::read_lines [file join $::root doc runs hand_point.tcl] points]
    set text [join [lmap line $lines {expr {[string match #* $line] ? "" : $line}}] \n]
    dict get $text base
}

# resistor density from ngspice, run once for the density tests
set density_folder [file join $scratch resistor]
file mkdir $density_folder
puts "eqn tests: running ngspice on eqn_resistor_noise.cir"
if {[catch {exec sh -c "cd '$density_folder' && ngspice -b '[file join $cases eqn_resistor_noise.cir]' >run.log 2>&1"} message]} {
    puts "eqn tests: ngspice failed ($message)"
}

# worked example of the thesis, 2.7.1
set example [eqn::worked_example]

test eqn-example-gm {gm within 5 % of 11 mA/V} -body {
    held_or_listed [dict get $example gm_ma_v] 11 0.05 eqn:worked_example_gm
} -result ok

test eqn-example-gm-printed {gm within 5 % of the thesis's printed 10 mA/V} -body {
    held_or_listed [dict get $example gm_ma_v] 10 0.05 eqn:worked_example_gm_printed
} -result ok

test eqn-example-en {en within 5 % of 1.1 nV/rtHz} -body {
    held_or_listed [dict get $example en_nv_rthz] 1.1 0.05 eqn:worked_example_en
} -result ok

test eqn-example-in {in within 5 % of 98 fA/rtHz} -body {
    held_or_listed [dict get $example in_fa_rthz] 98 0.05 eqn:worked_example_in
} -result ok

test eqn-example-tau-opt {tau_opt within 5 % of 648 ns} -body {
    held_or_listed [dict get $example tau_opt_ns] 648 0.05 eqn:worked_example_tau_opt
} -result ok

# The thesis's own numbers, 1419 e- and 219 e- in 2.7.1 and 1656 e- and 168 e-
# in 2.7.2, come from en = 1.1 nV/rtHz, so the formulas are held to them there.
test eqn-example-crrc2-formula {CRRC2 ENC with the thesis's en gives its 1436 e-} -body {
    set figures [eqn::enc_crrc2_thesis [expr {1.1e-9**2}] [expr {98e-15**2}] 100e-12 10e-12 100e-9 369e-9]
    list [near [dict get $figures series_e] 1419 0.01] [near [dict get $figures parallel_e] 219 0.01] \
        [near [dict get $figures enc_e] 1436 0.01]
} -result {1 1 1}

test eqn-example-crrc2-peak {CRRC2 ENC at its own peak is the thesis's ENC over its peak gain, 0.9988} -body {
    set thesis [eqn::enc_crrc2_thesis [expr {1.1e-9**2}] [expr {98e-15**2}] 100e-12 10e-12 100e-9 369e-9]
    set peak [eqn::enc_crrc2 [expr {1.1e-9**2}] [expr {98e-15**2}] 100e-12 100e-9]
    set thesis_gain [expr {2.0*369.0/100.0*exp(-2.0)}]
    near [dict get $peak enc_e] [expr {[dict get $thesis enc_e]/$thesis_gain}] 1e-6
} -result 1

test eqn-example-gated-formula {gated ENC with the thesis's en gives its 1664 e-} -body {
    set figures [eqn::enc_gated [expr {1.1e-9**2}] [expr {98e-15**2}] 100e-12 100e-9 200e-9]
    list [near [dict get $figures series_e] 1656 0.01] [near [dict get $figures parallel_e] 168 0.01] \
        [near [dict get $figures enc_e] 1664 0.01]
} -result {1 1 1}

test eqn-tau-opt-least {CRRC2 ENC rises on both sides of tau_opt} -body {
    set en2 [expr {1.0e-9**2}]
    set in2 [expr {98e-15**2}]
    set best [eqn::tau_opt $en2 $in2 100e-12]
    set enc {}
    foreach scale {0.5 0.8 1.0 1.25 2.0} {
        lappend enc [dict get [eqn::enc_crrc2 $en2 $in2 100e-12 [expr {$scale*$best}]] enc_e]
    }
    lassign $enc far_short short at long far_long
    list [expr {$far_short > $short}] [expr {$short > $at}] [expr {$long > $at}] [expr {$far_long > $long}]
} -result {1 1 1 1}

test eqn-noise-corner {series-parallel corner of 2.6: 140 kHz from 1.1 nV and 98 fA on 100 pF} -body {
    # 98 fA/(2 pi x 1.1 nV x 100 pF) = 141.8 kHz
    set corner [eqn::noise_corner [expr {1.1e-9**2}] [expr {98e-15**2}] 100e-12]
    list [format %.1f [expr {$corner*1e-3}]] [near $corner 140e3 0.02]
} -result {141.8 1}

test eqn-flicker-corner {1/f corner where Af/f meets the white floor} -body {
    list [eqn::flicker_corner 1e3 [expr {101*1e-18}] 1e-18] [eqn::flicker_corner 1e3 1e-18 2e-18]
} -result {100000.0 0.0}

test eqn-gm-table {gm from a gm/ID table is gm/ID times ID at ID/W} -body {
    set table [charz::read_table [file join $cases table_small.csv]]
    # 1 uA/um at L 1 um is the row with gm/ID 22, so 100 um at 100 uA gives 2.2 mS
    eqn::gm_from_table $table tt 1 0.5 100 100e-6
} -result 0.0022

test eqn-size-by-gm-id {width from the table at gm/ID and ID} -body {
    set table [charz::read_table [file join $cases table_small.csv]]
    # gm/ID 11 at L 2 um sits at 5 uA/um, so 50 uA needs 10 um
    set size [eqn::size_by_gm_id $table tt 2 0.5 11 50e-6]
    list [format %.4g [dict get $size w_um]] [format %.4g [dict get $size gm_siemens]]
} -result {10 0.00055}

test eqn-gm-square-law {square law of 2.7.1} -body {
    format %.4g [eqn::gm_square_law 30e-6 4000 500e-6]
} -result 0.01095

# closed form, weighting function, density and transient
test eqn-weighting {ENC from int W'^2 and int W^2 matches the closed form within 0.2 %} -body {
    set en2 [expr {1.28e-9**2}]
    set in2 [expr {2*1.602e-19*30e-9}]
    set closed [eqn::enc_gated $en2 $in2 134e-12 [expr {200e-9/3}] 200e-9]
    set weighted [eqn::enc_gated_weighting $en2 $in2 134e-12 [expr {200e-9/3}] 200e-9]
    list [near [dict get $weighted series_e] [dict get $closed series_e] 0.002] \
        [near [dict get $weighted parallel_e] [dict get $closed parallel_e] 0.002]
} -result {1 1}

test eqn-density-ngspice {ngspice's resistor density is 4kTR in V^2/Hz} -body {
    set rows [eqn::read_density [file join $density_folder density.dat]]
    set expected [expr {4.0*[eqn::kt 27]*10e3}]
    list [llength $rows] [near [lindex $rows 0 1] $expected 0.001] [near [lindex $rows end 1] $expected 0.001]
} -result {241 1 1}

test eqn-density-white {numerical ENC of a white density matches the closed form within 1 %} -body {
    set rows [eqn::read_density [file join $density_folder density.dat]]
    # 10 kohm with 6.67 pF: tau 66.7 ns, x = 3; Cf 27.3 pF, x1
    set numeric [eqn::enc_density $rows 10e3 [expr {200e-9/3/10e3}] 2e-12 200e-9 27.3e-12 1]
    set closed [eqn::enc_resistor 27 10e3 [expr {200e-9/3}] 200e-9 27.3e-12 1]
    puts "    numerical [format %.1f [dict get $numeric enc_e]] e-, closed form [format %.1f $closed] e-"
    near [dict get $numeric enc_e] $closed 0.01
} -result 1

test eqn-density-r1-term {the same density gives the R1 term of the plan, Cf sqrt(2kT/(C1 (1 - e^-x)))} -body {
    set rows [eqn::read_density [file join $density_folder density.dat]]
    set c1 [expr {200e-9/3/10e3}]
    set numeric [dict get [eqn::enc_density $rows 10e3 $c1 2e-12 200e-9 27.3e-12 1] enc_e]
    set hand [expr {27.3e-12*sqrt(2*1.380649e-23*300.15/($c1*(1 - exp(-3))))/1.602176634e-19}]
    near $numeric $hand 0.01
} -result 1

test eqn-density-transient {white noise in time through the branch and window agrees within 10 %} -body {
    set density [expr {4.0*[eqn::kt 27]*10e3}]
    set tau [expr {200e-9/3}]
    set closed [eqn::enc_resistor 27 10e3 $tau 200e-9 27.3e-12 1]
    set simulated [transient_enc $density $tau 200e-9 27.3e-12 1 2000 20261223]
    puts "    transient [format %.1f $simulated] e-, closed form [format %.1f $closed] e-"
    # a factor of sqrt(2) in the density or the window would put it 41 % off
    near $simulated $closed 0.10
} -result 1

test eqn-density-gain {the x8 gain divides the ENC of a density at gain8's output by 8} -body {
    set rows [eqn::read_density [file join $density_folder density.dat]]
    set c1 [expr {200e-9/3/10e3}]
    set x1 [dict get [eqn::enc_density $rows 10e3 $c1 2e-12 200e-9 27.3e-12 1] enc_e]
    set x8 [dict get [eqn::enc_density $rows 10e3 $c1 2e-12 200e-9 27.3e-12 8] enc_e]
    near [expr {$x1/$x8}] 8 1e-9
} -result 1

test eqn-density-short-band {a table that stops at 10 MHz spans too little of the window} -body {
    set rows [lmap row [eqn::read_density [file join $density_folder density.dat]] {
        if {[lindex $row 0] > 1e7} continue
        set row
    }]
    failure {eqn::enc_density $rows 10e3 6.667e-12 2e-12 200e-9 27.3e-12 1}
} -match glob -result "*spans * % of the window's weight*"

test eqn-density-missing {a missing density table fails} -body {
    failure {eqn::read_density [file join $cases no_such_density.dat]}
} -match glob -result "*no such noise density table"

test eqn-density-garbled {a garbled density line fails} -body {
    failure {eqn::read_density [file join $cases density_garbled.dat]}
} -match glob -result "*density_garbled.dat:3: garbled line*"

test eqn-density-short-line {a line with one value fails} -body {
    failure {eqn::read_density [file join $cases density_short_line.dat]}
} -match glob -result "*density_short_line.dat:3: garbled line*"

test eqn-density-header {a table of other vectors fails} -body {
    failure {eqn::read_density [file join $cases density_wrong_header.dat]}
} -match glob -result "*header 'frequency onoise inoise'*"

test eqn-density-falling {frequencies that do not rise fail} -body {
    failure {eqn::read_density [file join $cases density_falling.dat]}
} -match glob -result "*:4: frequency 2.0e+03 does not rise"

test eqn-density-one-row {one row is no table} -body {
    failure {eqn::read_density [file join $cases density_one_row.dat]}
} -match glob -result "*fewer than two rows"

test eqn-window-zero {a window of zero or below fails} -body {
    list [failure {eqn::enc_gated 1e-18 1e-26 100e-12 100e-9 0}] \
        [failure {eqn::enc_gated 1e-18 1e-26 100e-12 100e-9 -200e-9}]
} -match glob -result "{*window must be a number above 0, not '0'} {*not '-200e-9'}"

test eqn-negative-capacitance {a negative capacitance fails} -body {
    list [failure {eqn::enc_gated 1e-18 1e-26 -100e-12 100e-9 200e-9}] \
        [failure {eqn::enc_kt_c2 27 -2e-12 4e-12 27e-12 1 80e-9 200e-9}] \
        [failure {eqn::enc_density {{1e3 1e-16} {1e9 1e-16}} 10e3 -1e-12 2e-12 200e-9 27e-12 1}]
} -match glob -result "{*Ct must be a number above 0*} {*C2 must be*} {*C1 must be*}"

# budget terms, each against a hand calculation at one point
test eqn-term-input {input device at ss_hot: 3,020 e- of CSA sizing} -body {
    # gm 8 mS at 85 C, Ct 134 pF, tau 200/3 ns: en Ct/sqrt(2 tau (1 - e^-3))
    set en2 [eqn::en2_thermal 8e-3 85]
    expr {round([eqn::enc_white [expr {$en2*(134/27.3)**2}] [expr {1/27.3e-12}] [expr {200e-9/3}] 200e-9])}
} -result 3017

test eqn-term-sink {degenerated sink: 3/(2 Rs gm) far in, less through the sink device} -body {
    # far in: 3/(2 x 357 x 8e-3) = 0.5252; gm_s Rs = 2.856: (2/3 x 8e-3 + 357 x 64e-6)/(2/3 x 8e-3 x 3.856^2) = 0.3554
    list [format %.4f [eqn::sink_share 8e-3 1e3 357]] [format %.4f [eqn::sink_share 8e-3 8e-3 357]]
} -result {0.5252 0.3554}

test eqn-term-load {load: gm_load/gm_in of en^2} -body {
    eqn::load_share 8e-3 0.6e-3
} -result 0.075

test eqn-term-leakage {leakage 30 nA: sqrt(2qIg (dt - tau (1 - e^-3))/2)/(1 - e^-3)} -body {
    # 2q 30 nA = 9.613e-27 A^2/Hz; (200 - 66.67 x 0.9502) ns = 136.65 ns; sqrt(6.568e-34)/0.9502 = 2.697e-17 C = 168.3 e-
    format %.1f [eqn::enc_parallel [eqn::in2_shot 30e-9] [expr {200e-9/3}] 200e-9]
} -result 168.3

test eqn-term-gain8 {gain8 at 2.4 mS and 85 C, 9/8 by Cf 30.6 pF: 1,400 to 1,550 e- of the plan} -body {
    # en 2.344 nV/rtHz x 9/8 x 30.6 pF/sqrt(2 x 66.67 ns x 0.9502) = 1,415 e-
    set density [expr {[eqn::en2_thermal 2.4e-3 85]*(9.0/8.0)**2}]
    expr {round([eqn::enc_white $density [expr {1/30.6e-12}] [expr {200e-9/3}] 200e-9])}
} -result 1415

test eqn-term-r1-x1 {x1 R1 with Cf 11 pF, C1 1 pF, x = 2 at 300 K: 6,700 e- of the plan} -body {
    set r1 10e3
    set tau [expr {$r1*1e-12}]
    set enc [eqn::enc_resistor 26.85 $r1 $tau [expr {2*$tau}] 11e-12 1]
    list [expr {round($enc)}] [near $enc 6700 0.01]
} -result {6720 1}

test eqn-term-r1-x8 {x8 R1 with Cf 15 pF, C1x8 20 pF, x = 3, divided by 8: about 240 e- of the plan} -body {
    set r1 3.333e3
    set tau [expr {$r1*20e-12}]
    set enc [eqn::enc_resistor 26.85 $r1 $tau [expr {3*$tau}] 15e-12 8]
    list [expr {round($enc)}] [near $enc 240 0.03]
} -result {244 1}

test eqn-term-ota {x8 OTA, 2.5 x 8kT/3gm at 0.8 mS and 27 C, divided by 8} -body {
    # density 3.451e-17 V^2/Hz; sqrt(d (1 - e^-2.5)/(2 x 80 ns))/(8/27.3 pF x 0.9179) = 326.6 e-
    set density [expr {[eqn::en2_thermal 0.8e-3 27]*2.5}]
    format %.1f [eqn::enc_white $density [expr {8/27.3e-12}] 80e-9 200e-9]
} -result 326.6

test eqn-term-kt-c2 {kT/C2 of C2 2 pF, C1 4 pF, Cf 27.3 pF, x = 2.5 at 27 C} -body {
    # sqrt(kT/2 pF) = 45.5 uV; x 27.3 x 2/(4 x 0.9179) pF = 6.769e-16 C = 4,225 e-
    expr {round([eqn::enc_kt_c2 27 2e-12 4e-12 27.3e-12 1 80e-9 200e-9])}
} -result 4225

test eqn-term-hold {OTA in the hold, (2/3) kT 2.5/2 pF, referred like kT/C2} -body {
    # sqrt(2/3 x 4.144e-21 x 2.5/2 pF) = 37.2 uV; x 27.3 x 6/(8 x 12 x 0.9179) pF = 681.8 e-
    format %.1f [eqn::enc_hold 27 2e-12 1.5 6e-12 12e-12 27.3e-12 8 80e-9 200e-9]
} -result 681.8

test eqn-term-reference {a DAC of 1 Mohm behind 20 pF at the x8 reference, referred like kT/C2} -body {
    # kT/C = 2.072e-10 V^2; RC 20 us: 2 x (2.1/1.4)^2 x (1 - e^-0.01) = 0.04478 more;
    # 14.71 uV x 31 x 1.4/(16 x 2.1 x 0.9179) pF = 129.2 e-
    format %.1f [eqn::enc_reference 27 1e6 20e-12 1.4e-12 2.1e-12 31e-12 16 80e-9 200e-9]
} -result 129.2

test eqn-term-reference-filter {a larger filter lowers the DAC term, and its resistance only through RC} -body {
    set base [eqn::enc_reference 27 1e6 20e-12 1.4e-12 2.1e-12 31e-12 16 80e-9 200e-9]
    set wide [eqn::enc_reference 27 1e6 80e-12 1.4e-12 2.1e-12 31e-12 16 80e-9 200e-9]
    set short [eqn::enc_reference 27 0 20e-12 1.4e-12 2.1e-12 31e-12 16 80e-9 200e-9]
    list [expr {$wide < $base/1.9}] [expr {$short > $base}] \
        [failure {eqn::enc_reference 27 1e6 0 1.4e-12 2.1e-12 31e-12 16 80e-9 200e-9}]
} -match glob -result {1 1 {*filter capacitance must be a number above 0*}}

test eqn-term-csa-reset {sqrt(kT Cf) of the csa reset: 2,100 to 2,430 e- of design review row 31} -body {
    set cold [eqn::enc_reset_step [expr {sqrt([eqn::kt 27]/27.3e-12)}] [expr {1/27.3e-12}] 0 80e-9]
    set hot [eqn::enc_reset_step [expr {sqrt([eqn::kt 85]/30.6e-12)}] [expr {1/30.6e-12}] 0 80e-9]
    list [expr {round($cold)}] [expr {round($hot)}]
} -result {2099 2428}

test eqn-term-gain8-reset {gain8 reset, unblocked and released 5 tau ahead} -body {
    # sqrt(kT 4.5 pF)/0.5 pF = 0.2730 mV... x 27.3 pF/8 = 5,817 e-, and e^-5 of it 39.2 e-
    set step [expr {sqrt([eqn::kt 27]*4.5e-12)/0.5e-12}]
    set open [eqn::enc_reset_step $step [expr {8/27.3e-12}] 0 80e-9]
    set blocked [eqn::enc_reset_step $step [expr {8/27.3e-12}] 400e-9 80e-9]
    list [expr {round($open)}] [format %.1f $blocked]
} -result {5817 39.2}

test eqn-budget-delayed {delayed parts shorten no term's share below 1 - e^-x unless a delay is added, and a garbled or short set fails} -body {
    set parts {csa_gbp_rad_s 2.5e8 gate_x1_ohm 340 gate_x8_ohm 420 ota_x1_ohm 12000 ota_x8_ohm 4500}
    set plain [eqn::budget [hand_point]]
    set delayed [eqn::budget [dict replace [hand_point] delayed $parts]]
    list [expr {[dict get $delayed collected_x8] < 1 - exp(-[dict get $delayed x_x8])}] \
        [expr {[dict get $delayed t63_x8_s] > [dict get $delayed tau_branch_x8_s]}] \
        [expr {[dict get $plain collected_x8] == 1 - exp(-200e-9/[dict get $plain tau_x8_s])}] \
        [llength [dict get $delayed delays_x8_s]] [llength [dict get $delayed delays_x1_s]] \
        [failure {eqn::budget [dict replace [hand_point] delayed [dict remove $parts gate_x8_ohm]]}] \
        [failure {eqn::budget [dict replace [hand_point] delayed [dict replace $parts ota_x1_ohm -1]]}] \
        [failure {eqn::budget [dict replace [hand_point] delayed {csa_gbp_rad_s}]}] \
        [failure {eqn::collected 80e-9 200e-9 {20e-9 -1e-9}}]
} -match glob -result {1 1 1 3 2 {budget point: delayed has no gate_x8_ohm} {*delayed ota_x1_ohm*} {budget point: delayed must be a dict*} {*delay*}}

test eqn-budget-point {the budget sums its terms in quadrature, x8 holding gain8 and its reset} -body {
    set result [eqn::budget [hand_point]]
    set x8 [dict get $result terms_x8]
    set x1 [dict get $result terms_x1]
    list [near [dict get $result enc_x8_e] [eqn::quadrature {*}[dict values $x8]] 1e-12] \
        [dict keys $x8] [dict keys $x1] \
        [expr {[dict get $x1 input] == [eqn::enc_white [expr {[eqn::en2_thermal 9.029e-3 27]*([dict get $result ct_f]/27.27e-12)**2}] [expr {1/27.27e-12}] [dict get $result tau_x1_s] 200e-9]}]
} -result {1 {input sink load leakage gain8 r1 ota dac kt_c2 hold gain8_reset csa_reset} {input sink load leakage r1 ota dac kt_c2 hold csa_reset} 1}

test eqn-budget-tau {tau x8 of the hand point: (R1 + gate + Ro8 + (1 + CL/C2)/gm) C1} -body {
    # Ro8 = 11/2.4 mS = 4,583 ohm; (0 + 300 + 4,583 + 1.333/0.8 mS) x 12 pF = 78.6 ns
    format %.2f [expr {[dict get [eqn::budget [hand_point]] tau_x8_s]*1e9}]
} -result 78.60

test eqn-ota-single {a single-stage OTA's share: (1 + 2/6)/0.8 mS = 1,666.7 ohm} -body {
    format %.1f [eqn::ota_single 0.8e-3 2e-12 6e-12]
} -result 1666.7

test eqn-ota-miller {a Miller OTA's share: 2.93/(1.05 x 0.263) + 2/(1.05 x 0.427) = 15,071 ohm} -body {
    # 10,610 ohm through Cc and 4,461 ohm through the output stage
    expr {round([eqn::ota_miller 0.263e-3 0.427e-3 2.93e-12 1.05e-12 2e-12])}
} -result 15071

test eqn-ota-garbled {an OTA share with a zero or garbled gm fails} -body {
    list [failure {eqn::ota_miller 0 0.4e-3 1e-12 1e-12 2e-12}] [failure {eqn::ota_single abc 2e-12 1e-12}]
} -match glob -result "*gm1* *gm*"

test eqn-budget-hold-capacitance {the hold term falls as 1/sqrt of the hold capacitance, x8 alone} -body {
    set base [eqn::budget [hand_point]]
    set wide [eqn::budget [dict replace [hand_point] hold_x8_f 8e-12]]
    list [near [dict get $wide terms_x8 hold] [expr {[dict get $base terms_x8 hold]/2.0}] 1e-9] \
        [expr {[dict get $wide terms_x1 hold] == [dict get $base terms_x1 hold]}]
} -result {1 1}

test eqn-budget-missing-key {a budget point without a key fails} -body {
    failure {eqn::budget {temp_c 27}}
} -match glob -result "budget point: missing key window_s"

test eqn-budget-unknown-key {a budget point with an unknown key fails} -body {
    failure {eqn::budget {temp_c 27 cf_pf 27}}
} -match glob -result "budget point: unknown key cf_pf"

# 1/f through the window
# Ei(x) by its series, gamma + ln|x| + sum x^k/(k k!), for the closed form
proc exponential_integral {x} {
    set sum 0.0
    set term 1.0
    for {set k 1} {$k < 200} {incr k} {
        set term [expr {$term*$x/$k}]
        set sum [expr {$sum + $term/$k}]
    }
    expr {0.5772156649015329 + log(abs($x)) + $sum}
}

# The power that 4 sin^2(pi f dt)/(1 + (2 pi f tau)^2) passes of K/f is
# 2 K F(x), F(x) = gamma + ln x - (e^-x Ei(x) + e^x Ei(-x))/2, x = dt/tau
proc flicker_closed {k x} {
    expr {2.0*$k*(0.5772156649015329 + log($x)
        - (exp(-$x)*[exponential_integral $x] + exp($x)*[exponential_integral [expr {-$x}]])/2.0)}
}

set flicker_table [charz::read_table [file join $cases noise_flicker.csv]]

test eqn-flicker-fit-pure {a pure 1/f table fits to slope 1, its K and no floor} -body {
    set fit [eqn::device_flicker $flicker_table tt 1 0.5 1.5 10]
    list [dict get $fit slope] [near [dict get $fit k_v2_hz] 1.6e-10 1e-5] \
        [expr {[dict get $fit white_v2_hz] < 1e-22}]
} -result {1.0 1 1}

test eqn-flicker-closed-form {a pure 1/f density through the window is 2 K F(x) at x = 1, 2.5 and 4} -body {
    set fit [eqn::device_flicker $flicker_table tt 1 0.5 1.5 10]
    set k [dict get $fit k_v2_hz]
    set result {}
    foreach x {1 2.5 4} {
        set tau [expr {200e-9/$x}]
        set power [eqn::flicker_power $k [dict get $fit slope] $tau 200e-9]
        set closed [flicker_closed 1.6e-10 $x]
        puts [format "    x = %g: %.6g V^2 against the closed form's %.6g" $x $power $closed]
        lappend result [near $power $closed 1e-4]
    }
    set result
} -result {1 1 1}

test eqn-flicker-enc {enc_flicker refers the window's power like enc_white, by the charge gain and 1 - e^-x} -body {
    set tau 80e-9
    set x 2.5
    set hand [expr {sqrt([flicker_closed 1.6e-10 $x])*27.3e-12/(1 - exp(-$x))/1.602176634e-19}]
    near [eqn::enc_flicker {1.6e-10 1.0} [expr {1/27.3e-12}] $tau 200e-9] $hand 1e-4
} -result 1

test eqn-flicker-tau {four times the tau lowers a white term by about half, a 1/f term only by the closed form's ratio} -body {
    set gain [expr {1/27.3e-12}]
    set flicker [expr {[eqn::enc_flicker {1.6e-10 1.0} $gain 100e-9 200e-9]/[eqn::enc_flicker {1.6e-10 1.0} $gain 25e-9 200e-9]}]
    set white [expr {[eqn::enc_white 1e-18 $gain 100e-9 200e-9]/[eqn::enc_white 1e-18 $gain 25e-9 200e-9]}]
    set closed [expr {sqrt([flicker_closed 1.0 2]/[flicker_closed 1.0 8])*(1 - exp(-8))/(1 - exp(-2))}]
    puts [format "    tau 25 to 100 ns: 1/f term x %.3f, white term x %.3f" $flicker $white]
    list [near $flicker $closed 1e-4] [near $white [expr {sqrt(25*(1 - exp(-8))/(100*(1 - exp(-2))))}] 1e-9] \
        [expr {$flicker > 1.3*$white}]
} -result {1 1 1}

test eqn-flicker-width {the table's density goes as 1/W: twice the width halves K and the floor} -body {
    set narrow [eqn::device_flicker $flicker_table tt 1 0.5 1.5 10]
    set wide [eqn::device_flicker $flicker_table tt 1 0.5 1.5 20]
    near [dict get $wide k_v2_hz] [expr {[dict get $narrow k_v2_hz]/2.0}] 1e-9
} -result 1

test eqn-flicker-fit-floor {K/f^0.84 + a floor is fitted back, whichever the floor} -body {
    set result {}
    foreach white {1e-17 1e-15} {
        set rows [lmap f {100 1e3 1e4 1e5 1e6 1e7} {list $f [expr {5e-12*$f**-0.84 + $white}]}]
        set fit [eqn::flicker_fit $rows]
        lappend result [format %.2f [dict get $fit slope]] [near [dict get $fit k_v2_hz] 5e-12 1e-6] \
            [near [dict get $fit white_v2_hz] $white 1e-6]
    }
    set result
} -result {0.84 1 1 0.84 1 1}

test eqn-flicker-weight-grid {the kept weight, interpolated in x, is within 1e-5 of the integral at x} -body {
    set result {}
    foreach {slope x} {0.84 2.537 1.0 1.9381 0.88 3.3253} {
        lappend result [near [eqn::flicker_weight $slope $x] [eqn::flicker_weight_at $slope $x] 1e-5]
    }
    set result
} -result {1 1 1}

test eqn-flicker-short-table {a noise table with three frequencies fails} -body {
    failure {eqn::device_flicker [charz::read_table [file join $cases noise_flicker_short.csv]] tt 1 0.5 1.5 10}
} -match glob -result "*noise_flicker_short.csv: 3 noise columns up to 1e+07 Hz, fewer than four"

test eqn-flicker-garbled-table {a garbled density in a noise table fails} -body {
    failure {charz::read_table [file join $cases noise_flicker_garbled.csv]}
} -match glob -result "*noise_flicker_garbled.csv:4: '126.4q11' is not a number"

test eqn-flicker-bad-rows {fewer than four rows, a frequency that falls and a density of zero fail} -body {
    list [failure {eqn::flicker_fit {{100 1e-12} {1e3 1e-13} {1e4 1e-14}}}] \
        [failure {eqn::flicker_fit {{100 1e-12} {1e3 1e-13} {500 1e-14} {1e4 1e-15}}}] \
        [failure {eqn::flicker_fit {{100 1e-12} {1e3 0} {1e4 1e-14} {1e5 1e-15}}}]
} -match glob -result {{*fewer than the four*} {*frequency 500 does not rise} {*density must be a number above 0*}}

test eqn-flicker-outside-table {a bias outside the noise table fails} -body {
    failure {eqn::device_flicker $flicker_table tt 1 0.5 5 10}
} -match glob -result "id_w_ua_um 5 is outside the table*"

test eqn-budget-flicker {1/f and line terms of a point, each referred as its stage's white noise} -body {
    set point [dict merge [hand_point] {
        flicker_input {2e-14 0.88} flicker_sink {4e-14 0.84} flicker_gain8 {5e-12 0.84}
        gain8_bias_v2_hz 1e-18 flicker_gain8_bias {1e-14 0.83 2e-14 0.99} flicker_ota_x8 {2e-12 0.77}
    }]
    set result [eqn::budget $point]
    set x8 [dict get $result terms_x8]
    set x1 [dict get $result terms_x1]
    set tau [dict get $result tau_x8_s]
    set cf 27.27e-12
    set ct [dict get $result ct_f]
    set ng [expr {((4e-12 + 0.5e-12 + 1e-12)/4e-12)**2}]
    list [near [dict get $x8 input_flicker] [eqn::enc_flicker [list [expr {2e-14*($ct/$cf)**2}] 0.88] \
            [expr {1/$cf}] $tau 200e-9] 1e-12] \
        [near [dict get $x8 gain8_flicker] [eqn::enc_flicker [list [expr {5e-12*$ng}] 0.84] \
            [expr {1/$cf}] $tau 200e-9] 1e-12] \
        [near [dict get $x8 gain8_bias] [eqn::enc_white [expr {1e-18*$ng}] [expr {1/$cf}] $tau 200e-9] 1e-12] \
        [near [dict get $x8 ota_flicker] [eqn::enc_flicker {2e-12 0.77} [expr {8/$cf}] $tau 200e-9] 1e-12] \
        [lsort [lsearch -all -inline -glob [dict keys $x8] *flicker]] [lsearch -all -inline [dict keys $x1] gain8*] \
        [dict exists $x1 ota_flicker] [dict exists $x1 sink_flicker] \
        [near [dict get $result enc_x8_e] [eqn::quadrature {*}[dict values $x8]] 1e-12]
} -result {1 1 1 1 {gain8_bias_flicker gain8_flicker input_flicker ota_flicker sink_flicker} {} 0 1 1}

test eqn-budget-flicker-garbled {a flicker key that is not pairs of K and slope fails} -body {
    list [failure {eqn::budget [dict merge [hand_point] {flicker_input {2e-14}}]}] \
        [failure {eqn::budget [dict merge [hand_point] {flicker_sink {-1e-14 0.84}}]}]
} -match glob -result {{budget point: flicker_input must be pairs of K and slope*} {*K of flicker_sink must be a number not below 0*}}

# deficit, slewing and settling
test eqn-deficit-gain {Cd/(G0 Cf) at G0 2,460 and Cf 27.3 pF} -body {
    format %.4f [expr {100*[eqn::deficit_gain 100e-12 27.3e-12 2460]}]
} -result 0.1489

test eqn-deficit-branch {x1 branch of 26.7 kohm at x = 3: Ct e^-3/(Cf gm R1)} -body {
    # 134 x 0.04979/(27.3 x 8.4e-3 x 26.7e3) = 0.1090 %
    format %.4f [expr {100*[eqn::deficit_branch 134e-12 27.3e-12 8.4e-3 26.7e3 66.7e-9 200.1e-9]}]
} -result 0.1090

test eqn-deficit-worst-branch {the worst branch is named whichever order the branches come in} -body {
    set strong {x1 {26.7e3 66.7e-9}}
    set weak {x8 {200e3 66.7e-9}}
    set forward [eqn::deficit 100e-12 134e-12 27.3e-12 2460 8.4e-3 200e-9 [concat $strong $weak]]
    set backward [eqn::deficit 100e-12 134e-12 27.3e-12 2460 8.4e-3 200e-9 [concat $weak $strong]]
    list [dict get $forward worst_branch] [dict get $backward worst_branch] \
        [near [dict get $forward deficit] [dict get $backward deficit] 1e-12]
} -result {x1 x1 1}

test eqn-deficit-garbled-branch {a branch without its tau fails} -body {
    failure {eqn::deficit 100e-12 134e-12 27.3e-12 2460 8.4e-3 200e-9 {x1 26.7e3}}
} -match glob -result "*branch x1 must be {R1 tau}*"

test eqn-rout-csa {closed-loop output of the csa, Ct/(gm Cf): about 800 ohm of design review row 3} -body {
    expr {round([eqn::rout_csa 134e-12 11e-3 15e-12])}
} -result 812

test eqn-tau-lengthened {tau of the x1 branch with the csa's output in series} -body {
    format %.3g [eqn::tau_lengthened 26.7e3 2.5e-12 812]
} -result 6.88e-08

test eqn-slew-time {slew of 10 pC and 6.5 pF through 0.44 V on 0.65 mA: 20 ns of CSA sizing} -body {
    format %.3g [eqn::slew_time 10e-12 6.5e-12 0.44 0.65e-3]
} -result 1.98e-08

test eqn-slew-loss {late arrival of a ramp: 1.0 % at 23 ns and 8.1 % at 110 ns, x = 3} -body {
    # 1 - (1 - e^-3 (tau/ts)(e^(ts/tau) - 1))/(1 - e^-3) with tau = 66.67 ns
    list [format %.2f [expr {100*[eqn::slew_loss 23e-9 [expr {200e-9/3}] 200e-9]}]] \
        [format %.2f [expr {100*[eqn::slew_loss 110e-9 [expr {200e-9/3}] 200e-9]}]]
} -result {1.02 8.12}

test eqn-slew-too-long {a slew longer than the window fails} -body {
    failure {eqn::slew_loss 300e-9 66.7e-9 200e-9}
} -match glob -result "*longer than the window*"

test eqn-bars {G0 > 100 Cd/Cf and GBP > 10 w0 Cd/Cf at Cf 27.3 pF, tau 200/3 ns: 366 and 5.5e8 rad/s} -body {
    list [expr {round([eqn::g0_least 100e-12 27.3e-12])}] \
        [format %.3g [eqn::gbp_least 100e-12 27.3e-12 [expr {200e-9/3}]]]
} -result {366 5.49e+08}

test eqn-rise-loss {rise time constants of 18 and 26 ns take 1.9 and 3.3 % at x = 3 (design review row 22: 2 to 3 %)} -body {
    list [format %.2f [expr {100*[eqn::rise_loss 18e-9 [expr {200e-9/3}] 200e-9]}]] \
        [format %.2f [expr {100*[eqn::rise_loss 26e-9 [expr {200e-9/3}] 200e-9]}]]
} -result {1.94 3.32}

test eqn-rise-tau {rise time constant Cd/(GBP Cf)} -body {
    format %.3g [eqn::rise_tau 100e-12 27.3e-12 2e8]
} -result 1.83e-08

test eqn-peak-current {peak OTA current for 0.316 V into C1x8 20 pF, tau 80 ns, 2 pF on C2 10 pF} -body {
    # 20 pF x 0.316 V/80 ns = 79.0 uA, x 1.2 = 94.8 uA
    format %.1f [expr {1e6*[eqn::peak_current 20e-12 0.316 80e-9 2e-12 10e-12]}]
} -result 94.8

# gain, gap and bank
test eqn-gain-thesis {thesis eq. 2.9: C2/C1 = 0.865 puts 20 pC at 2 V with Cf 10 pF, x = 2} -body {
    set gain [eqn::gain {cf_f 10e-12 c1_f 1e-12 c2_f 0.865e-12 tau_s 100e-9 window_s 200e-9}]
    # 20 pC/10 pF x 1/0.865 x (1 - e^-2) = 1.9992 V
    format %.4f [expr {20*[dict get $gain gain_v_per_pc]}]
} -result 1.9992

test eqn-gain-finite {finite A0: 1/(1 + noise gain/A0) for gain8 and the integrator} -body {
    set gain [eqn::gain {cf_f 27.3e-12 gain 8 c1_f 12e-12 c2_f 6e-12 tau_s 80e-9 window_s 200e-9
        a0_gain8 3162 noise_gain8 9.5 a0_integrator 3162}]
    # 1/(1 + 9.5/3162) = 0.997005; 1/(1 + 3/3162) = 0.999052
    list [format %.6f [dict get $gain gain8_factor]] [format %.6f [dict get $gain integrator_factor]]
} -result {0.997005 0.999052}

test eqn-gap-finite-gain {x8 against x1 from gain8's finite gain alone: about -9.5/A0} -body {
    set x1 {cf_f 27.3e-12 c1_f 4e-12 c2_f 2e-12 tau_s 80e-9 window_s 200e-9 a0_integrator 3162}
    set x8 {cf_f 27.3e-12 gain 8 c1_f 12e-12 c2_f 6e-12 tau_s 80e-9 window_s 200e-9
        a0_integrator 3162 a0_gain8 3162 noise_gain8 9.5}
    format %.4f [expr {100*[eqn::gap $x1 $x8]}]
} -result -0.2995

test eqn-gap-tau {x8 against x1 from tau alone: (1 - e^-2.4)/(1 - e^-2.5) - 1} -body {
    # 0.909282/0.917915 - 1 = -0.9405 %
    set x1 {cf_f 27.3e-12 c1_f 4e-12 c2_f 2e-12 tau_s 80e-9 window_s 200e-9}
    set x8 [list cf_f 27.3e-12 gain 8 c1_f 12e-12 c2_f 6e-12 tau_s [expr {200e-9/2.4}] window_s 200e-9]
    format %.4f [expr {100*[eqn::gap $x1 $x8]}]
} -result -0.9405

test eqn-gain-delays {a delay in series with the branch's RC takes the gain to the share collected, 1 - (tau e^-t/tau - td e^-t/td)/(tau - td)} -body {
    set plain {cf_f 10e-12 c1_f 4e-12 c2_f 2e-12 tau_s 80e-9 window_s 200e-9}
    set delayed [dict replace $plain delays_s {20e-9}]
    set share [expr {1.0 - (80e-9*exp(-2.5) - 20e-9*exp(-10.0))/60e-9}]
    set ratio [expr {[dict get [eqn::gain $delayed] gain_v_per_pc]/[dict get [eqn::gain $plain] gain_v_per_pc]}]
    list [format %.6f $ratio] [format %.6f [expr {$share/(1.0 - exp(-2.5))}]] \
        [expr {[dict get [eqn::gain [dict replace $plain delays_s {}]] gain_v_per_pc] == [dict get [eqn::gain $plain] gain_v_per_pc]}]
} -match regexp -result {^(\S+) \1 1$}

test eqn-gap-spread {the worst corner of the gap is named in either order} -body {
    set forward [eqn::gap_spread {tt -0.002 ss_hot -0.009 ff_cold 0.004}]
    set backward [eqn::gap_spread {ff_cold 0.004 ss_hot -0.009 tt -0.002}]
    set positive [eqn::gap_spread {tt 0.011 ss_hot -0.009}]
    list [dict get $forward worst] [dict get $backward worst] [format %.3f [dict get $forward spread]] \
        [dict get $positive worst]
} -result {ss_hot ss_hot 0.013 tt}

test eqn-gap-garbled {a gap that is not a number fails} -body {
    failure {eqn::gap_spread {tt -0.002 ss_hot low}}
} -match glob -result "*corner ss_hot: 'low' is not a number"

test eqn-gain-missing {a gain without C2 fails} -body {
    failure {eqn::gain {cf_f 27.3e-12 c1_f 4e-12 tau_s 80e-9 window_s 200e-9}}
} -result "gain: missing parameter c2_f"

test eqn-bank-step {the largest step is at the least Cf total, in either order} -body {
    # 0.35 pF over 24.1 pF is 1.452 %; over 30.6 pF 1.144 %
    set forward [eqn::bank_largest_step 0.35e-12 {cap_low 24.1e-12 cap_high 30.6e-12}]
    set backward [eqn::bank_largest_step 0.35e-12 {cap_high 30.6e-12 cap_low 24.1e-12}]
    list [dict get $forward name] [dict get $backward name] \
        [format %.3f [expr {100*[dict get $forward step]}]] \
        [format %.3f [expr {100*[eqn::bank_step 0.35e-12 30.6e-12]}]]
} -result {cap_low cap_low 1.452 1.144}

# command
test eqn-bookend-example {bookend example prints the thesis's 1436 e- beside the tool's ENC} -body {
    lassign [bookend example] status output
    list $status [regexp {ENC CRRC2 \(e-\)\s+1313\s+1436} $output]
} -result {0 1}

test eqn-bookend-budget {bookend budget prints both outputs at every point} -body {
    lassign [bookend budget [file join $root doc runs hand_point.tcl]] status output
    list $status [regexp {total\s+\d+\s+\d+\s+\d+} $output] [regexp {ENC of the x1 output} $output]
} -result {0 1 1}

test eqn-bookend-budget-negative {a negative capacitance in a points file fails} -body {
    bookend budget [file join $cases points_negative_cap.tcl]
} -result {1 {bookend: reading */points_negative_cap.tcl
bookend: budget point: c2x8_f must be a number above 0, not '-6e-12'}} -match glob

test eqn-bookend-budget-window {a window of zero in a points file fails} -body {
    lindex [bookend budget [file join $cases points_zero_window.tcl]] 0
} -result 1

test eqn-bookend-budget-missing {a points file without a key or a base fails} -body {
    list [lindex [split [lindex [bookend budget [file join $cases points_missing_key.tcl]] 1] \n] end] \
        [lindex [split [lindex [bookend budget [file join $cases points_no_base.tcl]] 1] \n] end]
} -result {{bookend: budget point: missing key leakage_a} {bookend: *points_no_base.tcl: no point named base}} -match glob

test eqn-bookend-gm {bookend gm looks the csa input device up at ss_hot} -body {
    lassign [bookend gm -device pfet_01v8_lvt -corner ss_hot -l 0.6 -vds 1.2 -w 2000 -id 0.65] status output
    list $status [regexp {gm 8.39 mS} $output]
} -result {0 1}

cleanupTests

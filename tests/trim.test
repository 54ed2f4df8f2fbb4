# Trim, injection, pedestal and fault sizing tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
lappend auto_path [file join $root lib]
package require sizer
package require netlist

set spec [dict create vdd_v 1.8 cd_pf 100 window_ns 200 full_scale_pc 10 polarity holes \
    leakage_na 30 idd_max_ma 1.0 enc_max_e 4000 gain_x1 1 gain_x8 8 iref_ua 10 iref_tolerance_pct 3]
set inputs [sizer::read_inputs [file join $root tables] [file join $root signoff channel.limits.toml] \
    [file join $root spec crossings.toml]]
puts "trim tests: sizing the csa and the x8 path"
set csa [sizer::size_csa $inputs $spec]
set chain [sizer::size_chain $inputs $spec $csa]
set best [dict get $chain best]
puts "trim tests: sizing the trims"
set trims [sizer::size_trims $inputs $spec $csa $chain]

test trim-gain-hand {x1 gain at ss_hot, -20 C, real resistor: (1 - e^-x)(1 - rise loss)/(1 + (1 + C1/C2)/A0)} -body {
    set corner [lindex [dict get $inputs corners] 1]
    lassign [sizer::passive_scales $inputs $corner 0] r_scale c_scale
    set r1 [dict get $best r1x1_ohm]
    set c1 [dict get $best c1x1_f]
    set fixed [expr {[dict get $best corners ss_hot budget tau_x1_s] - $r1*$r_scale*$c1*$c_scale}]
    set cold [sizer::passive $inputs ss_hot -20]
    set r_real [expr {[dict get $cold r_unit_tc_kohm]/[dict get [sizer::passive $inputs tt 27] r_unit_kohm]}]
    set tau [expr {$fixed + $r1*$r_real*$c1*$c_scale}]
    set x [expr {200e-9/$tau}]
    # two poles at the window's end: the csa's rise and the branch
    set rise [expr {[dict get $csa predictions ss_hot rise_ns]*1e-9}]
    set held [expr {1 - ($tau*exp(-$x) - $rise*exp(-200e-9/$rise))/($tau - $rise)}]
    set ratio [expr {[dict get $best c1x1_f]/[dict get $best c2x1_f]}]
    set hand [expr {$ratio*$held/(1 + (1 + $ratio)/3162.0)*1e-12}]
    set gains [sizer::x1_gains $inputs $csa $best 200e-9 1]
    near [dict get $gains "ss_hot -20"] $hand 1e-6
} -result 1

test trim-range-hand {the bank's range is the real spread and the mismatch, and 15 largest steps cover it} -body {
    set bank [dict get $trims bank]
    set gains [sizer::x1_gains $inputs $csa $best 200e-9 1]
    set values [dict values $gains]
    set hand [expr {100.0*([tcl::mathfunc::max {*}$values]/[tcl::mathfunc::min {*}$values] - 1)}]
    list [near [dict get $bank real_spread_pct] $hand 1e-9] \
        [near [dict get $bank range_pct] [expr {$hand + 0.3}] 1e-9] \
        [near [expr {15*[dict get $bank largest_step_pct]}] [dict get $bank range_pct] 1e-9] \
        [expr {[dict get $bank simulated_spread_pct] < [dict get $bank real_spread_pct]}]
} -result {1 1 1 1}

test trim-bank-step-law {the step is Cu/Cf_total: largest at Cf alone, least at all codes, either order} -body {
    set bank [sizer::size_bank 15.0 30e-12]
    set cu [dict get $bank cu_f]
    set forward [eqn::bank_largest_step $cu [dict create low 30e-12 high [expr {30e-12 + 15*$cu}]]]
    set backward [eqn::bank_largest_step $cu [dict create high [expr {30e-12 + 15*$cu}] low 30e-12]]
    list [dict get $forward name] [dict get $backward name] \
        [near [dict get $bank largest_step_pct] [expr {100*$cu/30e-12}] 1e-9] \
        [near [dict get $bank least_step_pct] [expr {100*$cu/(30e-12 + 15*$cu)}] 1e-9] \
        [near [dict get $bank largest_step_pct] [expr {15.3/15}] 1e-9]
} -result {low low 1 1 1}

test trim-bank-past {a spread that no 4-bit bank of 1.4 % steps covers fails, one just within sizes} -body {
    # 15 x 1.4 = 21 %, less the 0.3 % of mismatch
    list [failure {sizer::size_bank 20.8 30e-12}] [dict get [sizer::size_bank 20.6 30e-12] bits]
} -match glob -result {{bank: the gain spreads 20.80 % with 0.30 % of mismatch, and no 4-bit bank*21.0 %} 4}

test trim-bank-garbled {a garbled spread fails} -body {
    list [failure {sizer::size_bank abc 30e-12}] [failure {sizer::size_bank -1 30e-12}]
} -match glob -result {{bank: the gain spread must be*'abc'} {bank: the gain spread must be*'-1'}}

test trim-passive-missing-row {a passive table without a corner's row fails the gains} -body {
    set thin [dict replace $inputs passives [dict remove [dict get $inputs passives] [list ss_hot [charz::key -20]]]]
    failure {sizer::x1_gains $thin $csa $best 200e-9 1}
} -result "passive table: no row for ss_hot at -20 C"

test trim-x8 {the x8 trim on Cin spans 4 % or more in steps of 0.5 % or less, around the gaps} -body {
    set trim [dict get $trims x8_trim]
    set low [dict get $trim gap_low_pct]
    set high [dict get $trim gap_high_pct]
    # code 0 is the gain 1 - middle - range/2, and code 15 adds 15 Cu to Cin
    set hand [expr {1 - ($low + $high)/200.0 - [dict get $trim range_pct]/200.0}]
    list [expr {[dict get $trim range_pct] >= 4}] [expr {[dict get $trim step_pct] <= 0.5}] \
        [near [dict get $trim gain_code_0] $hand 1e-12] \
        [expr {[dict get $trim gain_code_0] <= 1 - $high/100.0}] \
        [expr {[dict get $trim gain_code_15] >= 1 - $low/100.0}] \
        [near [dict get $trim cfb_f] [expr {[dict get $best cfb8_f]/$hand}] 1e-12]
} -result {1 1 1 1 1 1}

test trim-x8-wide {gaps wider than 15 steps of 0.5 % fail} -body {
    failure {sizer::size_x8_trim {tt 0.0 ss_hot -0.08} 1.0 4e-12 0.25e-12}
} -match glob -result "x8 trim: a range of 9.00 % needs steps of 0.600 %, above 0.5 %, with 4 bits"

test trim-x8-small {a Cin whose step is below the least MiM unit fails} -body {
    # 0.267 % of 2 pF is 5.3 fF, below the 9.2 fF of a 2 um square
    failure {sizer::size_x8_trim {tt 0.0 ss_hot -0.01} 1.0 2e-12 0.25e-12}
} -match glob -result "x8 trim: a step of 0.267 % of Cin is 5.33 fF, below the least MiM of 9.2* fF"

# pedestals from the table: the corners' levels and 3 sigma of the Monte Carlo
proc pedestal_inputs {x1_levels sigma} {
    set table [dict create tt_mismatch [dict create samples 100 pedestal_mv 0 sigma_mv $sigma]]
    foreach corner [dict get $::inputs corners] level $x1_levels {
        dict set table [dict get $corner name] [dict create samples 1 pedestal_mv $level sigma_mv 0]
    }
    dict replace $::inputs pedestals [dict create integrator_x1 $table]
}

test trim-pedestal-range {the pedestal range is the corners' least and greatest with 3 sigma, in either order} -body {
    set forward [sizer::pedestal_range [pedestal_inputs {1 -4 2 9 3 0 5} 1.5] integrator_x1]
    set backward [sizer::pedestal_range [pedestal_inputs {5 0 3 9 2 -4 1} 1.5] integrator_x1]
    list $forward $backward
} -result {{-8.5 13.5} {-8.5 13.5}}

test trim-pedestal-hand {the DAC's string against a hand calculation: window, LSB and taps} -body {
    set dac [sizer::pedestal_string -10.0 20.0 0.5 1.8 1.71 1.89]
    dict with dac {}
    set long [expr {2*(35 - 0.0592)/0.2712 + 0.224}]
    set short [expr {2*($unit_l_um - 0.0592)/0.2712 + 0.224}]
    set string [expr {($bottom_units + $top_units)*$long + 31*$short}]
    set first [expr {$bottom_units*$long/$string*1.8}]
    list [near $ref_code_0_v $first 1e-9] [near $lsb_mv [expr {$short/$string*1.8e3}] 1e-9] \
        [expr {$lsb_most_mv <= 2.5 && $lsb_most_mv > 2.3}] \
        [expr {$first <= 0.5 - 0.020 && $ref_code_31_v >= 0.5 + 0.010}] \
        [expr {$bottom_units + $top_units >= 12 && $bottom_units + $top_units <= 40}]
} -result {1 1 1 1 1}

test trim-pedestal-past {pedestals that no 5-bit DAC of 2.5 mV holds at the lowest supply fail, a narrower set sizes} -body {
    # 31 steps of 2.5 mV at 1.89 V are 70.1 mV at 1.71 V
    list [failure {sizer::pedestal_string -36.0 36.0 0.5 1.8 1.71 1.89}] \
        [dict get [sizer::pedestal_string -30.0 30.0 0.5 1.8 1.71 1.89] bits] \
        [failure {sizer::pedestal_string 5.0 -5.0 0.5 1.8 1.71 1.89}] \
        [failure {sizer::pedestal_string x 5.0 0.5 1.8 1.71 1.89}]
} -match glob -result {{pedestal DAC: 72.0 mV of pedestals*beyond 5 bits of*} 5 {*high end -5.0 mV is below*} {*low 'x' is not a number}}

test trim-pedestal-table {a pedestal table with a garbled value, a missing corner or a short Monte Carlo fails} -body {
    set corners [dict get $inputs corners]
    list [failure {sizer::read_pedestals [file join $root tests cases pedestals_garbled.csv] $corners}] \
        [failure {sizer::read_pedestals [file join $root tests cases pedestals_no_corner.csv] $corners}] \
        [failure {sizer::read_pedestals [file join $root tests cases pedestals_few_samples.csv] $corners}] \
        [failure {sizer::read_pedestals [file join $root tests cases no_such_table.csv] $corners}]
} -match glob -result {{*pedestals_garbled.csv:*: pedestal_mv '1.9x' is not a number} {*: no pedestal of integrator_x8 at fs_hot} {*: the Monte Carlo of integrator_x1 has 5 samples, fewer than 10} {*: no such pedestal table}}

test trim-channel-current {the channel's current with the DACs just past the row fails, just within sizes} -body {
    set total [dict get $trims current channel_ma]
    list [failure {sizer::size_trims $inputs [dict replace $spec idd_max_ma [expr {$total*0.999}]] $csa $chain}] \
        [dict exists [sizer::size_trims $inputs [dict replace $spec idd_max_ma [expr {$total*1.001}]] $csa $chain] bank] \
        [expr {[dict get $trims current dac_ma] > 0}]
} -match glob -result {{the channel draws * mA with iref 3 % high and the pedestal DACs' * mA, above *} 1 1}

test trim-mim-side {a MiM unit's side from its capacitance: 0.35 pF is 13.08 um, and back} -body {
    list [format %.2f [netlist::mim_side_um 0.35]] [near [netlist::mim_pf [netlist::mim_side_um 2.1]] 2.1 1e-12]
} -result {13.08 1}

test trim-injection {Cinj gives the calibration charge from the pulse in whole units} -body {
    dict get [dict get $trims injection] units
} -result 6

test trim-calibrate {the calibration picks the code of least error, and a gain below the target stays at code 0} -body {
    list [lindex [sizer::calibrate 1.05 0.01 4] 0] [lindex [sizer::calibrate 0.9 0.01 4] 0] \
        [format %.4f [lindex [sizer::calibrate 0.9 0.01 4] 1]]
} -result {5 0 -0.1000}

test trim-faults {R1x1 doubled leaves the trimmed gain outside 1 % at a corner, and bit 0 cleared at an odd code adds a step} -body {
    set faults [sizer::fault_figures $inputs $spec $csa $chain $trims]
    set worst 0.0
    set odd 0
    dict for {corner figures} $faults {
        set worst [expr {min($worst, [dict get $figures r1_doubled_error_pct])}]
        if {[dict get $figures code] % 2} {
            incr odd
            set step [expr {[dict get $figures bit0_cleared_error_pct] - [dict get $figures trimmed_error_pct]}]
            if {$step <= 0} {
                return "clearing bit 0 at $corner did not raise the gain"
            }
        }
    }
    list [expr {$worst < -1.0}] [expr {$odd > 0}]
} -result {1 1}

# sized bank at tt against Cu per code
set scratch [file join $root build tests trim]
file delete -force $scratch
file mkdir $scratch
set sizing [read_file [file join $root sizing channel.tcl]]
regsub -all -line {^\s*#.*$} $sizing {} sizing
set bank_figures [run_case gain_trim [file join $scratch gain_trim] \
    [file join $root netlists gain_trim.spice] gain_trim_tt.sp]

test trim-bank-netlist {the committed bank netlist is the sizes' netlist} -body {
    expr {[netlist::gain_trim [dict get $sizing gain_trim sizes] "tclsh bin/bookend netlist"]
        eq [read_file [file join $root netlists gain_trim.spice]]}
} -result 1

test trim-bank-capacitance {the bank's capacitance at each code within 20 % of code times Cu} -body {
    set cu [dict get $sizing trims bank cu_pf]
    set results {}
    foreach code {1 2 4 8 15} {
        lappend results [predicted_or_listed [dict get $bank_figures c${code}_pf] [expr {$code*$cu}] \
            sizer:gain_trim_code$code]
    }
    lsort -unique $results
} -result ok

test trim-bank-open {the open bank adds less than a tenth of Cu} -body {
    expr {[dict get $bank_figures c0_pf] < 0.1*[dict get $sizing trims bank cu_pf]}
} -result 1

# sized injection at tt against Cinj times the pulse
set inj_figures [run_case cal_inj [file join $scratch cal_inj] \
    [file join $root netlists cal_inj.spice] cal_inj_tt.sp]

test trim-injection-netlist {the committed injection netlist is the sizes' netlist} -body {
    expr {[netlist::cal_inj [dict get $sizing cal_inj sizes] "tclsh bin/bookend netlist"]
        eq [read_file [file join $root netlists cal_inj.spice]]}
} -result 1

test trim-injection-charge {a 0.5 V pulse injects Cinj times the pulse at tt, and nothing when disabled} -body {
    list [predicted_or_listed [dict get $inj_figures charge_pc] [dict get $sizing trims injection charge_pc] \
        sizer:cal_inj_charge] [expr {[dict get $inj_figures charge_off_pc] < 0.01*[dict get $inj_figures charge_pc]}]
} -result {ok 1}

test trim-injection-garbled {injection sizes out of range or unknown fail naming the key} -body {
    set sizes [dict get $sizing cal_inj sizes]
    list [failure {netlist::cal_inj [dict replace $sizes cinj_units 0] x}] \
        [failure {netlist::cal_inj [dict replace $sizes size 1] x}] \
        [failure {netlist::cal_inj [dict remove $sizes unit_w_um] x}]
} -match glob -result {{*cinj_units is 0*} {*unknown key size*} {*missing unit_w_um}}

# sized x8 trim at tt against code times Cu, in gain8 with its reset closed
set x8_figures [run_case x8_trim [file join $scratch x8_trim] [file join $root netlists gain8.spice] x8_trim_tt.sp]

test trim-x8-capacitance {the x8 trim adds code times Cu to gain8's Cin at tt, within 20 %} -body {
    set cu [dict get $sizing trims x8_trim cu_pf]
    set results {}
    foreach code {1 2 4 8 15} {
        lappend results [predicted_or_listed [expr {[dict get $x8_figures c${code}_pf] - [dict get $x8_figures c0_pf]}] \
            [expr {$code*$cu}] sizer:x8_trim_code$code]
    }
    lsort -unique $results
} -result ok

test trim-x8-netlist {the committed gain8 netlist carries the x8 trim of the sizes} -body {
    set sizes [dict get $sizing gain8 sizes]
    set text [netlist::gain8 $sizes "tclsh bin/bookend netlist"]
    list [expr {$text eq [read_file [file join $root netlists gain8.spice]]}] \
        [regexp -line {^\.subckt gain8 in out rst x8trim3 x8trim2 x8trim1 x8trim0 ibias vdd vss$} $text] \
        [failure {netlist::gain8 [dict replace $sizes trim_w_um 1] x}]
} -match glob -result {1 1 {*trim_w_um is 1*}}

# sized pedestal DACs at tt against their predictions
foreach output {x1 x8} {
    set folder [file join $scratch ped_trim_$output]
    file mkdir $folder
    set text [string map [list ".subckt ped_trim_$output " ".subckt ped_trim " ".ends ped_trim_$output" ".ends ped_trim"] \
        [read_file [file join $root netlists ped_trim_$output.spice]]]
    set channel [open [file join $folder cell.spice] w]
    puts -nonewline $channel $text
    close $channel
    set dac_figures [run_case ped_trim_$output $folder [file join $folder cell.spice] ped_trim_tt.sp {} 1]
    set dac [dict get $sizing trims pedestal_$output]
    set tt [dict get $dac predictions tt]

    test trim-ped-$output-netlist "the committed $output DAC netlist is the sizes' netlist" -body {
        expr {[netlist::ped_trim [dict get $sizing ped_trim_$output sizes] "tclsh bin/bookend netlist" ped_trim_$output]
            eq [read_file [file join $root netlists ped_trim_$output.spice]]}
    } -result 1

    test trim-ped-$output-taps "the $output DAC's reference at codes 0 and 16 within one LSB of the string's taps at tt" -body {
        set lsb [expr {[dict get $dac lsb_mv]*1e-3}]
        set code_0 [dict get $dac ref_code_0_v]
        list [expr {abs([dict get $dac_figures ref_code_0_v] - $code_0) < $lsb}] \
            [expr {abs([dict get $dac_figures ref_code_16_v] - ($code_0 + 16*$lsb)) < $lsb}] \
            [expr {[dict get $dac_figures ref_code_1_v] > [dict get $dac_figures ref_code_0_v]}]
    } -result {1 1 1}

    test trim-ped-$output-lsb "the $output DAC's LSB and string current at tt within 20 % of the prediction" -body {
        list [predicted_or_listed [dict get $dac_figures lsb_mv] [dict get $dac lsb_mv] sizer:ped_trim_${output}_lsb] \
            [predicted_or_listed [dict get $dac_figures current_ua] [dict get $tt current_ua] sizer:ped_trim_${output}_current]
    } -result {ok ok}

    # the noise at the reference: kT/C in all, 4kTR far below the filter
    test trim-ped-$output-noise "the $output DAC's noise at tt: sqrt(kT/C) in all and sqrt(4kTR) at 1 Hz, within 20 %" -body {
        set kt [expr {1.380649e-23*300.15}]
        set total [expr {sqrt($kt/([dict get $tt filter_pf]*1e-12))*1e6}]
        set density [expr {sqrt(4*$kt*[dict get $tt resistance_kohm]*1e3)*1e9}]
        list [predicted_or_listed [dict get $dac_figures noise_total_uv] $total sizer:ped_trim_${output}_filter] \
            [predicted_or_listed [dict get $dac_figures density_nv] $density sizer:ped_trim_${output}_resistance]
    } -result {ok ok}
}

test trim-ped-garbled {DAC sizes out of range, unknown or missing fail naming the key} -body {
    set sizes [dict get $sizing ped_trim_x1 sizes]
    list [failure {netlist::ped_trim [dict replace $sizes bits 9] x ped_trim_x1}] \
        [failure {netlist::ped_trim [dict replace $sizes shape 1] x ped_trim_x1}] \
        [failure {netlist::ped_trim [dict remove $sizes top_units] x ped_trim_x1}]
} -match glob -result {{*bits is 9*} {*unknown key shape*} {*missing top_units}}

cleanupTests

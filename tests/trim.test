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

test trim-c2x8 {the C2x8 trim spans 4 % or more in steps of 0.5 % or less, centred on the gaps} -body {
    set trim [dict get $trims c2x8_trim]
    set c2 [dict get $best c2x8_f]
    set low [dict get $trim fixed_f]
    set high [expr {$low + 15*[dict get $trim cu_f]}]
    set middle [expr {([dict get $trim gap_low_pct] + [dict get $trim gap_high_pct])/200.0}]
    list [expr {[dict get $trim range_pct] >= 4}] [expr {[dict get $trim step_pct] <= 0.5}] \
        [near [expr {($low + $high)/2}] [expr {$c2*(1 + $middle)}] 1e-9]
} -result {1 1 1}

test trim-c2x8-wide {gaps wider than 15 steps of 0.5 % fail} -body {
    failure {sizer::size_c2x8_trim {tt 0.0 ss_hot -0.08} 1.0 1.4e-12}
} -match glob -result "C2x8 trim: a range of 9.00 % needs steps of 0.600 %, above 0.5 %, with 4 bits"

test trim-pedestal {the pedestal DAC holds the spread and the offsets, and a wider need fails} -body {
    set dac [sizer::size_pedestal {-10 5 2}]
    list [dict get $dac need_mv] [dict get $dac range_mv] [failure {sizer::size_pedestal {-40 30}}] \
        [failure {sizer::size_pedestal {1 x}}]
} -match glob -result {35.0 77.5 {pedestal DAC: 90.0 mV to cover, beyond 5 bits of 2.5 mV} {*'x' is not a number}}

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

cleanupTests

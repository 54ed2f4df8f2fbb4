# csa bench deck tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
set scratch [file join $root build tests csa_benches]
set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)]} {
    set pdk_root $env(PDK_ROOT)
}
set kit [file join $pdk_root sky130A libs.tech combined]

# bench constants
set vdd_v 1.8
set cd_f 100e-12
set q_fs_c 10e-12
set q_small_c 0.1e-12
set window_s 200e-9
set tau_s [expr {$window_s/3}]
set temp_k 300.15
set pi [expr {acos(-1)}]

# complex arithmetic on {re im} pairs
proc cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}
proc csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc creal {x} {
    list [expr {double($x)}] 0.0
}
proc cimag {x} {
    list 0.0 [expr {double($x)}]
}

# read the MiM unit's area capacitance and width bias from the kit
proc kit_param {name} {
    set path [file join $::kit continuous parameters_cap_nom.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern [string map [list NAME $name] {^\.param NAME = \{([-+0-9.eE]+)\+corner_factor}]
    if {![regexp -line $pattern $text -> value]} {
        error "$path: no nominal value of $name"
    }
    return $value
}

# The kit's cap_mim_m3_1 is ca (w + dw) (l + dw), so one 30x30 unit is 1.818 pF at tt.
set mim_ca [kit_param sw_cap_mim_ca]
set mim_dw_um [expr {[kit_param sw_cap_mim_dw]*1e6}]
set unit_pf [expr {$mim_ca*(30 + $mim_dw_um)*(30 + $mim_dw_um)*1e12}]
# The benches take the units of Cf from the sizes' parameter file.
set channel [open [file join $root benches csa_sizes.inc] r]
set sizes_text [read $channel]
close $channel
if {![regexp -line {^\.param .*\mcf_units=(\d+)} $sizes_text -> cf_units]} {
    error "benches/csa_sizes.inc: no cf_units parameter"
}
set cf_pf [expr {$cf_units*$unit_pf}]
set cf_f [expr {$cf_pf*1e-12}]
set g0_need [expr {100*$cd_f/$cf_f}]
set gbp_need [expr {10*3/$window_s*$cd_f/$cf_f}]
set fs_swing_v [expr {$q_fs_c/$cf_f}]
puts [format "csa_benches: stand-in Cf %.5f pF (%d kit MiM units), 100 Cd/Cf %.2f, 10 pC swing %.4f V" \
    $cf_pf $cf_units $g0_need $fs_swing_v]

# stand-in values shared by every run
set standin_common [dict create reset_v 1.3 rsupply_ohm 2500 rnoise_ohm 1000 cf_pf $cf_pf \
    gain_low {} knee_v 1.0 pole_rad_s 1e6 rout_ohm 1]

# Stand-in cases. Op cases sit just either side of 100 Cd/Cf, 10 pC of room and
# the gain-bandwidth limit. Pulse cases sit either side of the 0.5 % deficit and
# of the 0.995..1.005 gain ratio, with the knee below the 10 pC swing.
# The op cases scale with the bench's Cf, so that they stay either side of its bars.
set gain_high [format %.4g [expr {1.0436*$g0_need}]]
set gain_low [format %.4g [expr {0.967*$g0_need}]]
set knee_high [format %.4g [expr {1.069*$fs_swing_v}]]
set knee_low [format %.4g [expr {0.9417*$fs_swing_v}]]

# The gain-drop pulse case was set for 15 units (27.27 pF), where it gives a
# deficit of 0.522 %. Its gains scale as 1/Cf and its knee with the swing, so
# that it stays there at the bench's Cf.
set cf_scale [expr {27.27/$cf_pf}]
set drop_gain [format %.4g [expr {1000*$cf_scale}]]
set drop_gain_low [format %.4g [expr {300*$cf_scale}]]
set drop_knee [format %.4g [expr {0.3/0.3667*$fs_swing_v}]]
set standins [subst {
    op_above    {gain $gain_high gain_low $gain_low knee_v $knee_high pole_rad_s 1.56e6 rout_ohm 1000}
    op_below    {gain $gain_high gain_low $gain_low knee_v $knee_low pole_rad_s 1.45e6 rout_ohm 1000}
    op_low_gain {gain $gain_low gain_low [expr {$gain_low/100}] knee_v $knee_high pole_rad_s 1.56e6 rout_ohm 1000}
    op_rout_1         {gain 1000 rout_ohm 1}
    op_rout_30        {gain 1000 gain_low 300 knee_v 0.3 rout_ohm 30}
    pulse_linear      {gain 1000 rout_ohm 1}
    pulse_gain_drops  {gain $drop_gain gain_low $drop_gain_low knee_v $drop_knee rout_ohm 30}
    pulse_gain_rises  {gain 700 gain_low 5000 knee_v 0.3 rout_ohm 1}
    noise_white {gain 1000 pole_rad_s 1e13 rout_ohm 1}
}]

proc standin {name} {
    set values [dict merge $::standin_common [dict get $::standins $name]]
    if {[dict get $values gain_low] eq ""} {
        dict set values gain_low [dict get $values gain]
    }
    return $values
}

# write a deck of header, stand-in and bench, run ngspice in its own folder
proc run_deck {name bench values standin_file} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir

    # add the header, then the bench without its title line
    set lines [list "* $bench with a stand-in csa ($name)" \
        ".lib [file join $::kit sky130.lib.spice] tt"]
    set params {}
    dict for {key value} $values {
        lappend params "standin_$key=$value"
    }
    if {[llength $params] > 0} {
        lappend lines ".param [join $params]"
    }
    if {$standin_file ne ""} {
        lappend lines ".include [file join $::cases $standin_file]"
    }
    set channel [open [file join $::root benches $bench.sp] r]
    # put the project's root where signoff would
    set text [string map [list {$ROOT} $::root] [read $channel]]
    close $channel
    lappend lines {*}[lrange [split $text \n] 1 end]
    set channel [open [file join $dir run.sp] w]
    puts $channel [join $lines \n]
    close $channel

    # keep ngspice to one thread
    set ::env(OMP_NUM_THREADS) 1
    puts "    ngspice $bench ($name)"
    flush stdout
    set status 0
    set here [pwd]
    cd $dir
    try {
        if {[catch {exec ngspice -b run.sp >& run.log} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $message
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }

    # collect name = value lines
    set channel [open [file join $dir run.log] r]
    set log [read $channel]
    close $channel
    set figures {}
    foreach {-> key value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $log] {
        if {[string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return [dict create status $status log $log figures $figures]
}

# run a stand-in case once, fail on an ngspice error
proc bench_run {name} {
    if {![dict exists $::runs $name]} {
        set bench csa_[lindex [split $name _] 0]
        set run [run_deck $name $bench [standin $name] csa_standin.spice]
        if {[dict get $run status] != 0} {
            set tail [lrange [split [string trim [dict get $run log]] \n] end-5 end]
            error "ngspice $bench ($name) exited [dict get $run status]: [join $tail { / }]"
        }
        dict set ::runs $name $run
    }
    return [dict get $::runs $name]
}
set runs {}

proc figure {name key} {
    set figures [dict get [bench_run $name] figures]
    if {![dict exists $figures $key]} {
        error "$name printed no $key"
    }
    return [dict get $figures $key]
}

# compare a bench figure with its hand value, print both
proc compare {name key expected tolerance} {
    set value [figure $name $key]
    if {$expected == 0} {
        set deviation [expr {abs($value)}]
    } else {
        set deviation [expr {abs($value - $expected)/abs($expected)}]
    }
    puts [format "    %-16s %-13s bench %-13.7g hand %.7g" $name $key $value $expected]
    if {$deviation <= $tolerance} {
        return ok
    }
    return "$key $value against hand $expected, beyond $tolerance"
}

# bench loads on out: 4 pF, and 2.5 pF in series with 26.7 kohm
proc load_admittance {omega} {
    cadd [cimag [expr {$omega*4e-12}]] \
        [cdiv {1 0} [list 26.7e3 [expr {-1/($omega*2.5e-12)}]]]
}

proc amplifier_gain {values slope omega} {
    cdiv [creal $slope] [list 1 [expr {$omega/[dict get $values pole_rad_s]}]]
}

# open-loop |v(out)| of csa_op, input driven through 1 F, rf and lf from out to in
proc open_loop_gain {values slope frequency} {
    set omega [expr {2*$::pi*$frequency}]
    set gain [amplifier_gain $values $slope $omega]
    set g_out [creal [expr {1.0/[dict get $values rout_ohm]}]]
    set y_feedback [cadd [cadd [cimag [expr {$omega*$::cf_f}]] {1e-12 0}] \
        [cdiv {1 0} [list 1e6 [expr {$omega*1e9}]]]]
    set y_drive [cimag $omega]

    # solve the nodes in and out by Cramer's rule
    set y11 [cadd [cadd $y_drive [cimag [expr {$omega*$::cd_f}]]] $y_feedback]
    set y12 [csub {0 0} $y_feedback]
    set y21 [csub [cmul $g_out $gain] $y_feedback]
    set y22 [cadd [cadd $g_out [load_admittance $omega]] $y_feedback]
    set determinant [csub [cmul $y11 $y22] [cmul $y12 $y21]]
    cabs [cdiv [csub {0 0} [cmul $y21 $y_drive]] $determinant]
}

# output room by the bench's definition, stepping the pull-down by 10 mV
proc hand_room {values} {
    set gain [dict get $values gain]
    set gain_low [dict get $values gain_low]
    set knee [dict get $values knee_v]
    set room 0.0
    for {set k 1} {$k <= 150} {incr k} {
        set pull [expr {$k*0.01}]
        set swing [expr {$gain*$pull/(1 + $gain)}]
        set slope $gain
        if {$swing > $knee} {
            set swing [expr {($knee + $gain_low*($pull - $knee/$gain))/(1 + $gain_low)}]
            set slope $gain_low
        }
        if {[open_loop_gain $values $slope 10] < $::g0_need} {
            break
        }
        set room $swing
    }
    return $room
}

proc slope_at {values swing} {
    if {$swing > [dict get $values knee_v]} {
        return [dict get $values gain_low]
    }
    return [dict get $values gain]
}

# input step after charge q settles: (Cd + Cf) v_in + Cf swing(v_in) = q
proc input_step {values charge} {
    set gain [dict get $values gain]
    set gain_low [dict get $values gain_low]
    set knee [dict get $values knee_v]
    set step [expr {$charge/($::cd_f + $::cf_f*(1 + $gain))}]
    if {$gain*$step > $knee} {
        set step [expr {($charge - $::cf_f*$knee + $::cf_f*$gain_low*$knee/$gain) \
            /($::cd_f + $::cf_f*(1 + $gain_low))}]
    }
    return $step
}

proc output_step {values charge} {
    set step [input_step $values $charge]
    set gain [dict get $values gain]
    set knee [dict get $values knee_v]
    if {$gain*$step > $knee} {
        return [expr {$knee + [dict get $values gain_low]*($step - $knee/$gain)}]
    }
    return [expr {$gain*$step}]
}

# charge gain of the settled loop for a small charge
proc charge_gain {slope} {
    expr {$slope/($::cd_f + $::cf_f*(1 + $slope))}
}

# Rout/(1 + A beta) at 1 MHz, in parallel with the loads and Cf in series with Cd
proc hand_rout_cl {values} {
    set omega [expr {2*$::pi*1e6}]
    set gain [amplifier_gain $values [dict get $values gain] $omega]
    set y_feedback [cadd [cadd [cimag [expr {$omega*$::cf_f}]] {1e-12 0}] \
        [cdiv {1 0} [cimag [expr {$omega*1e9}]]]]
    set y_detector [cimag [expr {$omega*$::cd_f}]]
    set beta [cdiv $y_feedback [cadd $y_feedback $y_detector]]
    set y_loop [cmul [creal [expr {1.0/[dict get $values rout_ohm]}]] \
        [cadd {1 0} [cmul $gain $beta]]]
    set y_series [cdiv [cmul $y_feedback $y_detector] [cadd $y_feedback $y_detector]]
    cabs [cdiv {1 0} [cadd [cadd $y_loop [load_admittance $omega]] $y_series]]
}

# time to 90 % of a single-pole loop, charge spread over 2 ns from 0.05 ns
proc hand_t90_ns {values} {
    set beta [expr {$::cf_f/($::cf_f + $::cd_f)}]
    set tau [expr {1/([dict get $values pole_rad_s]*(1 + [dict get $values gain]*$beta))}]
    set spread 2e-9
    set t90 [expr {0.05e-9 + $tau*log(10*$tau/$spread*(exp($spread/$tau) - 1))}]
    puts [format "    closed-loop tau %.3f ns, 2.2 tau %.2f ns, t90 from t0 %.2f ns" \
        [expr {$tau*1e9}] [expr {2.2*$tau*1e9}] [expr {$t90*1e9}]]
    return [expr {$t90*1e9}]
}

# csa_op

test csa-op-idd {idd_ma is vdd over the stand-in's supply resistor} -body {
    set values [standin op_above]
    compare op_above idd_ma [expr {$vdd_v/[dict get $values rsupply_ohm]*1e3}] 1e-6
} -result ok

test csa-op-reset {reset_v is the stand-in's reset level} -body {
    compare op_above reset_v [dict get [standin op_above] reset_v] 1e-6
} -result ok

test csa-op-cf {cf_pf is cf_units of the kit's MiM formula} -body {
    compare op_above cf_pf $cf_pf 1e-4
} -result ok

test csa-op-g0-above {g0 at 1 Hz with the loads, g0_ratio just above 1} -body {
    set g0 [open_loop_gain [standin op_above] $gain_high 1]
    list [compare op_above g0 $g0 1e-3] \
        [compare op_above g0_ratio [expr {$g0/$g0_need}] 1e-3] \
        [expr {[figure op_above g0_ratio] >= 1}]
} -result {ok ok 1}

test csa-op-g0-below {g0 just below 100 Cd/Cf gives g0_ratio below 1 and no room} -body {
    set g0 [open_loop_gain [standin op_low_gain] $gain_low 1]
    list [compare op_low_gain g0 $g0 1e-3] \
        [expr {[figure op_low_gain g0_ratio] < 1}] \
        [compare op_low_gain room_v 0 0] \
        [compare op_low_gain q_room_pc 0 0] \
        [compare op_low_gain floor_v [figure op_low_gain reset_v] 1e-6] \
        [expr {[figure op_low_gain g0_fs_ratio] < 1}]
} -result {ok 1 ok ok ok 1}

test csa-op-gbp-above {gbp_rad_s at 1 MHz with Cf and the loads, ratio just above 1} -body {
    set gbp [expr {[open_loop_gain [standin op_above] $gain_high 1e6]*2*$pi*1e6}]
    list [compare op_above gbp_rad_s $gbp 2e-3] \
        [compare op_above gbp_ratio [expr {$gbp/$gbp_need}] 2e-3] \
        [expr {[figure op_above gbp_ratio] >= 1}]
} -result {ok ok 1}

test csa-op-gbp-below {a slower pole gives gbp_ratio just below 1} -body {
    set gbp [expr {[open_loop_gain [standin op_below] $gain_high 1e6]*2*$pi*1e6}]
    list [compare op_below gbp_rad_s $gbp 2e-3] \
        [expr {[figure op_below gbp_ratio] < 1}]
} -result {ok 1}

test csa-op-room-above {knee above the 10 pC swing: room_v at the knee, q_room_pc above 10} -body {
    set values [standin op_above]
    set room [hand_room $values]
    set knee [dict get $values knee_v]
    list [compare op_above room_v $room 1e-4] \
        [expr {[figure op_above room_v] > $knee - 0.01 && [figure op_above room_v] <= $knee}] \
        [compare op_above floor_v [expr {[dict get $values reset_v] - $room}] 1e-4] \
        [compare op_above q_room_pc [expr {$room*$cf_pf}] 1e-4] \
        [expr {[figure op_above q_room_pc] >= 10}]
} -result {ok 1 ok ok 1}

test csa-op-room-below {knee below the 10 pC swing: room_v at the knee, q_room_pc below 10} -body {
    set values [standin op_below]
    set room [hand_room $values]
    set knee [dict get $values knee_v]
    list [compare op_below room_v $room 1e-4] \
        [expr {[figure op_below room_v] > $knee - 0.01 && [figure op_below room_v] <= $knee}] \
        [compare op_below q_room_pc [expr {$room*$cf_pf}] 1e-4] \
        [expr {[figure op_below q_room_pc] < 10}]
} -result {ok 1 ok 1}

test csa-op-fs-above {knee above the 10 pC swing: g0_fs is the gain above the knee} -body {
    set values [standin op_above]
    set g0_fs [open_loop_gain $values [slope_at $values $fs_swing_v] 10]
    list [compare op_above g0_fs $g0_fs 1e-3] \
        [compare op_above g0_fs_ratio [expr {$g0_fs/$g0_need}] 1e-3] \
        [expr {[figure op_above g0_fs_ratio] >= 1}]
} -result {ok ok 1}

test csa-op-fs-below {knee below the 10 pC swing: g0_fs is the gain below the knee} -body {
    set values [standin op_below]
    set g0_fs [open_loop_gain $values [slope_at $values $fs_swing_v] 10]
    compare op_below g0_fs $g0_fs 1e-3
} -result ok

test csa-op-fs-below-ratio {knee below the 10 pC swing: g0_fs_ratio below 1} -body {
    expr {[figure op_below g0_fs_ratio] < 1}
} -result 1

# csa_pulse

test csa-pulse-deficit {deficit_pct is Cd/(Cd + Cf (1 + A)) for a linear stand-in} -body {
    set values [standin pulse_linear]
    set gain [dict get $values gain]
    set deficit [expr {100*$cd_f/($cd_f + $cf_f*(1 + $gain))}]
    list [compare pulse_linear deficit_pct $deficit 0.02] \
        [compare pulse_linear step_v [output_step $values $q_fs_c] 1e-3] \
        [expr {[figure pulse_linear deficit_pct] <= 0.5}]
} -result {ok ok 1}

test csa-pulse-deficit-past {gain dropping to 0.3 of itself after a knee gives a deficit just above 0.5 %} -body {
    set values [standin pulse_gain_drops]
    set deficit [expr {100*$cd_f*[input_step $values $q_fs_c]/$q_fs_c}]
    list [compare pulse_gain_drops deficit_pct $deficit 0.02] \
        [compare pulse_gain_drops step_v [output_step $values $q_fs_c] 1e-3] \
        [expr {[figure pulse_gain_drops deficit_pct] > 0.5}]
} -result {ok ok 1}

test csa-op-rout {rout_cl_ohm at 1 MHz of the closed-loop copy, with Rout of 1 ohm and of 30 ohm} -body {
    list [compare op_rout_1 rout_cl_ohm [hand_rout_cl [standin op_rout_1]] 5e-3] \
        [compare op_rout_30 rout_cl_ohm [hand_rout_cl [standin op_rout_30]] 5e-3]
} -result {ok ok}

test csa-pulse-t90 {slew_ns equals settle_ns for a linear stand-in, both the single-pole t90} -body {
    set t90 [hand_t90_ns [standin pulse_linear]]
    set slew [figure pulse_linear slew_ns]
    set settle [figure pulse_linear settle_ns]
    list [expr {abs($slew - $settle) <= 1}] \
        [compare pulse_linear slew_ns $t90 0.03] \
        [compare pulse_linear settle_ns $t90 0.03]
} -result {1 ok ok}

test csa-pulse-fs-gain {fs_gain_ratio is 1 for a linear stand-in} -body {
    set ratio [figure pulse_linear fs_gain_ratio]
    list [compare pulse_linear fs_gain_ratio 1 1e-3] \
        [expr {$ratio >= 0.995 && $ratio <= 1.005}]
} -result {ok 1}

test csa-pulse-fs-gain-low {gain dropping past the knee gives fs_gain_ratio just below 0.995} -body {
    set values [standin pulse_gain_drops]
    set ratio [expr {[charge_gain [dict get $values gain_low]]/[charge_gain [dict get $values gain]]}]
    list [compare pulse_gain_drops fs_gain_ratio $ratio 5e-4] \
        [expr {[figure pulse_gain_drops fs_gain_ratio] < 0.995}]
} -result {ok 1}

test csa-pulse-fs-gain-high {gain rising past the knee gives fs_gain_ratio just above 1.005} -body {
    set values [standin pulse_gain_rises]
    set ratio [expr {[charge_gain [dict get $values gain_low]]/[charge_gain [dict get $values gain]]}]
    list [compare pulse_gain_rises fs_gain_ratio $ratio 5e-4] \
        [expr {[figure pulse_gain_rises fs_gain_ratio] > 1.005}]
} -result {ok 1}

# csa_noise

test csa-noise-enc {enc_csa_e of white input noise is en Ct/sqrt(2 tau (1 - e^-3))} -body {
    set values [standin noise_white]
    set gain [dict get $values gain]
    set en2 [expr {4*1.380649e-23*$temp_k*[dict get $values rnoise_ohm]}]
    set ct [expr {$cd_f + $cf_f}]
    set enc [expr {sqrt($en2*$ct*$ct/(2*$tau_s*(1 - exp(-3))))/1.602176634e-19}]
    list [compare noise_white enc_csa_e $enc 0.05] \
        [compare noise_white cf_eff_pf [expr {($cd_f + $cf_f*(1 + $gain))/$gain*1e12}] 1e-3]
} -result {ok ok}

# missing and garbled stand-ins

test csa-missing-standin {csa_op with the stand-in file missing fails} -body {
    set absent csa_standin_absent.spice
    set run [run_deck op_missing csa_op [standin op_above] $absent]
    list [file exists [file join $cases $absent]] [expr {[dict get $run status] != 0}] \
        [regexp {Could not find include file} [dict get $run log]] [dict size [dict get $run figures]]
} -result {0 1 1 0}

test csa-no-csa {csa_noise with no csa defined fails} -body {
    set run [run_deck noise_no_csa csa_noise [standin noise_white] {}]
    list [expr {[dict get $run status] != 0}] \
        [regexp {unknown subckt} [dict get $run log]] [dict size [dict get $run figures]]
} -result {1 1 0}

test csa-garbled-standin {csa_pulse with a five-port csa fails} -body {
    set run [run_deck pulse_five_ports csa_pulse {} csa_standin_five_ports.spice]
    list [expr {[dict get $run status] != 0}] \
        [regexp {Too many parameters for subcircuit} [dict get $run log]] \
        [dict size [dict get $run figures]]
} -result {1 1 0}

cleanupTests

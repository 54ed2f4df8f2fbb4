# Shaping and ENC

namespace eval eqn {}

proc eqn::window_ratio {tau_s window_s} {
    positive shaping tau $tau_s window $window_s
    expr {double($window_s)/$tau_s}
}

# ENC of CRRC2 at its peak, t = 2 tau (thesis 2.7.1, eq. 2.5 divided by the
# peak gain 2 tau'/(tau e^2 Cf)), with series and parallel terms apart
proc eqn::enc_crrc2 {en2_v2_hz in2_a2_hz ct_f tau_s} {
    positive enc_crrc2 en^2 $en2_v2_hz Ct $ct_f tau $tau_s
    nonnegative enc_crrc2 in^2 $in2_a2_hz
    set scale [expr {exp(4.0)/128.0}]
    set series [expr {sqrt($scale*$en2_v2_hz*$ct_f**2/$tau_s)}]
    set parallel [expr {sqrt($scale*3.0*$in2_a2_hz*$tau_s)}]
    dict create series_e [electrons $series] parallel_e [electrons $parallel] \
        enc_e [electrons [quadrature $series $parallel]]
}

# ENC of the thesis's own eq. 2.6: the rms output of eq. 2.5 times
# Qmax/Vmax = 10 pC/V, with its tau' of 369 ns
proc eqn::enc_crrc2_thesis {en2_v2_hz in2_a2_hz ct_f cf_f tau_s tau_gain_s} {
    positive enc_crrc2_thesis en^2 $en2_v2_hz Ct $ct_f Cf $cf_f tau $tau_s tau' $tau_gain_s
    set series [expr {sqrt($en2_v2_hz)*$ct_f*$tau_gain_s/($cf_f*$tau_s**1.5*4.0*sqrt(2.0))}]
    set parallel [expr {sqrt($in2_a2_hz)*$tau_gain_s*sqrt(3.0)/($cf_f*sqrt($tau_s)*4.0*sqrt(2.0))}]
    set charge_per_volt 1e-11
    dict create series_e [electrons [expr {$charge_per_volt*$series}]] \
        parallel_e [electrons [expr {$charge_per_volt*$parallel}]] \
        enc_e [electrons [expr {$charge_per_volt*[quadrature $series $parallel]}]]
}

# ENC of the gated integrator with reset, released as the charge arrives
# (thesis 2.7.2, eq. 2.11 divided by the gain (C1/C2)(1 - e^-x)/Cf):
# series en^2 Ct^2/(2 tau (1 - e^-x)), parallel in^2 (dt - tau (1 - e^-x))/(2 (1 - e^-x)^2)
proc eqn::enc_gated {en2_v2_hz in2_a2_hz ct_f tau_s window_s} {
    positive enc_gated en^2 $en2_v2_hz Ct $ct_f
    nonnegative enc_gated in^2 $in2_a2_hz
    set x [window_ratio $tau_s $window_s]
    set settled [expr {1.0 - exp(-$x)}]
    set series [expr {sqrt($en2_v2_hz*$ct_f**2/(2.0*$tau_s*$settled))}]
    set parallel [expr {sqrt($in2_a2_hz*($window_s - $tau_s*$settled)/2.0)/$settled}]
    dict create series_e [electrons $series] parallel_e [electrons $parallel] \
        enc_e [electrons [quadrature $series $parallel]]
}

# Weighting function of the gated integrator, normalised to its peak: the
# share of a charge arriving at time t (0 opens the window) that the output
# holds at the window's end. Before the window the R1-C1 branch is already
# draining into the closed reset.
proc eqn::gated_weight {t_s tau_s window_s} {
    set x [window_ratio $tau_s $window_s]
    if {$t_s < 0} {
        return [expr {exp($t_s/$tau_s)}]
    }
    if {$t_s <= $window_s} {
        return [expr {(1.0 - exp(-($window_s - $t_s)/$tau_s))/(1.0 - exp(-$x))}]
    }
    return 0.0
}

# ENC of the gated integrator from its weighting function, ENC^2 =
# 1/2 en^2 Ct^2 int W'^2 dt + 1/2 in^2 int W^2 dt, integrated in time with
# the slope taken from neighbouring samples
proc eqn::enc_gated_weighting {en2_v2_hz in2_a2_hz ct_f tau_s window_s {steps 4000}} {
    positive enc_gated_weighting en^2 $en2_v2_hz Ct $ct_f
    nonnegative enc_gated_weighting in^2 $in2_a2_hz
    window_ratio $tau_s $window_s
    set slope_sum 0.0
    set weight_sum 0.0

    # before the window and inside it, apart, because the slope jumps at 0
    foreach {start stop} [list [expr {-30.0*$tau_s}] 0.0 0.0 $window_s] {
        set step [expr {($stop - $start)/$steps}]
        set previous [gated_weight $start $tau_s $window_s]
        for {set i 1} {$i <= $steps} {incr i} {
            set t [expr {$start + $i*$step}]
            if {$i == $steps} {
                set t $stop
            }
            set middle [expr {$t - $step/2.0}]
            set weight [gated_weight $t $tau_s $window_s]
            set slope [expr {($weight - $previous)/$step}]
            set slope_sum [expr {$slope_sum + $slope**2*$step}]
            set middle_weight [gated_weight $middle $tau_s $window_s]
            set weight_sum [expr {$weight_sum + $middle_weight**2*$step}]
            set previous $weight
        }
    }
    set series [expr {sqrt(0.5*$en2_v2_hz*$ct_f**2*$slope_sum)}]
    set parallel [expr {sqrt(0.5*$in2_a2_hz*$weight_sum)}]
    dict create series_e [electrons $series] parallel_e [electrons $parallel] \
        enc_e [electrons [quadrature $series $parallel]]
}

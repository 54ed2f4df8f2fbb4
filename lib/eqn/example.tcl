# Worked example of the thesis

namespace eval eqn {
    # thesis 2.7.1: the input device, leakage and detector, and its printed figures
    variable example {
        kp_a_v2 30e-6  w_over_l 4000  id_a 500e-6  leakage_a 30e-9  ct_f 100e-12
        temp_c 26.85  cf_f 10e-12  tau_s 100e-9  tau_gain_s 369e-9  window_s 200e-9
    }
    variable thesis {
        gm_ma_v 10  en_nv_rthz 1.1  in_fa_rthz 98  tau_opt_ns 648
        enc_crrc2_e 1436  enc_gated_e 1664
    }
}

# Figures of the worked example, computed without rounding
proc eqn::worked_example {} {
    variable example
    dict with example {}
    set gm [gm_square_law $kp_a_v2 $w_over_l $id_a]
    set en2 [en2_thermal $gm $temp_c]
    set in2 [in2_shot $leakage_a]
    set crrc2 [enc_crrc2 $en2 $in2 $ct_f $tau_s]
    set gated [enc_gated $en2 $in2 $ct_f $tau_s $window_s]

    # the thesis's own ENC formula with its rounded en, to show that the rest agrees
    set rounded_en2 [expr {1.1e-9**2}]
    set crrc2_rounded [enc_crrc2_thesis $rounded_en2 $in2 $ct_f $cf_f $tau_s $tau_gain_s]
    set gated_rounded [enc_gated $rounded_en2 $in2 $ct_f $tau_s $window_s]
    dict create \
        gm_ma_v [expr {$gm*1e3}] \
        en_nv_rthz [expr {sqrt($en2)*1e9}] \
        in_fa_rthz [expr {sqrt($in2)*1e15}] \
        tau_opt_ns [expr {[tau_opt $en2 $in2 $ct_f]*1e9}] \
        corner_khz [expr {[noise_corner $en2 $in2 $ct_f]*1e-3}] \
        enc_crrc2_e [dict get $crrc2 enc_e] \
        enc_crrc2_series_e [dict get $crrc2 series_e] \
        enc_crrc2_parallel_e [dict get $crrc2 parallel_e] \
        enc_crrc2_rounded_e [dict get $crrc2_rounded enc_e] \
        enc_gated_e [dict get $gated enc_e] \
        enc_gated_rounded_e [dict get $gated_rounded enc_e]
}

# Noise sources

namespace eval eqn {}

# Transconductance of a device in strong inversion, gm = sqrt(2 Kp W/L ID)
proc eqn::gm_square_law {kp_a_v2 w_over_l id_a} {
    positive gm_square_law Kp $kp_a_v2 W/L $w_over_l ID $id_a
    expr {sqrt(2.0*$kp_a_v2*$w_over_l*$id_a)}
}

# Transconductance of a device of total width W at current ID, from the gm/ID
# table of the characterisation (charz::read_table) at a corner, L and VDS
proc eqn::gm_from_table {table corner l_um vds_v w_um id_a} {
    package require charz
    positive gm_from_table W $w_um ID $id_a
    set id_w_ua_um [expr {$id_a*1e6/$w_um}]
    set gm_id [charz::lookup $table $corner $l_um $vds_v id_w_ua_um $id_w_ua_um gm_id_per_v]
    expr {$gm_id*$id_a}
}

# Width, gm and VGS of a device biased at gm/ID and ID, from the table
proc eqn::size_by_gm_id {table corner l_um vds_v gm_id_per_v id_a} {
    package require charz
    positive size_by_gm_id gm/ID $gm_id_per_v ID $id_a
    set id_w_ua_um [charz::lookup $table $corner $l_um $vds_v gm_id_per_v $gm_id_per_v id_w_ua_um]
    set vgs_v [charz::lookup $table $corner $l_um $vds_v gm_id_per_v $gm_id_per_v vgs_v]
    dict create w_um [expr {$id_a*1e6/$id_w_ua_um}] gm_siemens [expr {$gm_id_per_v*$id_a}] \
        vgs_v $vgs_v
}

# Series white noise of a device, en^2 = 8kT/3gm (thesis 2.6)
proc eqn::en2_thermal {gm_siemens temp_c} {
    variable gamma
    positive en2_thermal gm $gm_siemens
    expr {4.0*$gamma*[kt $temp_c]/$gm_siemens}
}

# Parallel shot noise of a leakage current, in^2 = 2qIg (thesis 2.6)
proc eqn::in2_shot {leakage_a} {
    variable electron
    nonnegative in2_shot Ig $leakage_a
    expr {2.0*$electron*$leakage_a}
}

# Corner of the 1/f noise: the frequency where Af/f equals the white floor,
# from the density at a low frequency and the white floor (both V^2/Hz)
proc eqn::flicker_corner {low_hz low_density_v2_hz white_density_v2_hz} {
    positive flicker_corner "low frequency" $low_hz "white density" $white_density_v2_hz
    nonnegative flicker_corner "low density" $low_density_v2_hz
    if {$low_density_v2_hz <= $white_density_v2_hz} {
        return 0.0
    }
    expr {$low_hz*($low_density_v2_hz - $white_density_v2_hz)/$white_density_v2_hz}
}

# 1/f corner of a device from the characterisation's noise table, between its
# lowest and highest frequency columns, at a bias given by gm/ID
proc eqn::flicker_corner_table {table corner l_um vds_v gm_id_per_v} {
    package require charz
    set columns [lsearch -all -inline -glob [dict get $table columns] vn_*_nv_rthz]
    if {[llength $columns] < 2} {
        error "[dict get $table path]: no noise columns"
    }
    set frequencies [lmap column $columns {column_hz $column}]
    set low [lindex $columns [lsearch -exact $frequencies [tcl::mathfunc::min {*}$frequencies]]]
    set high [lindex $columns [lsearch -exact $frequencies [tcl::mathfunc::max {*}$frequencies]]]
    set low_nv [charz::lookup $table $corner $l_um $vds_v gm_id_per_v $gm_id_per_v $low]
    set high_nv [charz::lookup $table $corner $l_um $vds_v gm_id_per_v $gm_id_per_v $high]
    flicker_corner [column_hz $low] [expr {($low_nv*1e-9)**2}] [expr {($high_nv*1e-9)**2}]
}

# Frequency of a noise column such as vn_1khz_nv_rthz
proc eqn::column_hz {column} {
    if {![regexp {^vn_([0-9.]+)(hz|khz|mhz)_nv_rthz$} $column -> value unit]} {
        error "'$column' is not a noise column"
    }
    expr {$value*[dict get {hz 1.0 khz 1e3 mhz 1e6} $unit]}
}

# Frequency where series and parallel noise are equal at the input,
# f = in/(2 pi en Ct) (thesis 2.6)
proc eqn::noise_corner {en2_v2_hz in2_a2_hz ct_f} {
    positive noise_corner en^2 $en2_v2_hz in^2 $in2_a2_hz Ct $ct_f
    expr {sqrt($in2_a2_hz/$en2_v2_hz)/($ct_f*2.0*acos(-1))}
}

# Shaping time of least ENC for CRRC2, tau = en Ct/(sqrt(3) in) (thesis eq. 2.7)
proc eqn::tau_opt {en2_v2_hz in2_a2_hz ct_f} {
    positive tau_opt en^2 $en2_v2_hz in^2 $in2_a2_hz Ct $ct_f
    expr {sqrt($en2_v2_hz)*$ct_f/(sqrt(3.0)*sqrt($in2_a2_hz))}
}

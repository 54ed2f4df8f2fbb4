# 1/f noise through the gated window

namespace eval eqn {
    # slopes that the fit tries, density as 1/f^slope, in steps of 0.01
    variable flicker_slopes {0.5 1.5}

    # Above 10 MHz the tables' input-referred density of a long device at a
    # low current falls (10.6 against 31 nV/rtHz at 100 MHz for the csa's
    # load), which neither part of the fit can follow, so the fit stops there.
    variable flicker_top_hz 1e7

    # window weights by slope and grid step of x, computed when first asked
    variable flicker_step 0.01
    variable flicker_weights {}

    # Gauss-Legendre nodes and weights on 0..1, six points
    variable gauss_six {
        0.0337652428984240 0.0856622461895852  0.1693953067668677 0.1803807865240693
        0.3806904069584015 0.2339569672863455  0.6193095930415985 0.2339569672863455
        0.8306046932331323 0.1803807865240693  0.9662347571015760 0.0856622461895852
    }
}

# Input-referred density of one device of total width W at a bias, from the
# characterisation's noise table: rows of frequency (Hz) and density (V^2/Hz)
proc eqn::device_noise {table corner l_um vds_v id_w_ua_um w_um} {
    package require charz
    positive device_noise W $w_um
    set columns [lsearch -all -inline -glob [dict get $table columns] vn_*_nv_rthz]
    if {[llength $columns] == 0} {
        error "[dict get $table path]: no noise columns"
    }
    set scale [expr {[dict get $charz::grid width_um]/double($w_um)}]
    set rows {}
    foreach column $columns {
        set nv [charz::lookup $table $corner $l_um $vds_v id_w_ua_um $id_w_ua_um $column]
        lappend rows [list [column_hz $column] [expr {($nv*1e-9)**2*$scale}]]
    }
    lsort -real -index 0 $rows
}

# Fit a density K/f^slope + white to rows of frequency and density, each row
# weighted by its own size; K is the 1/f part's density at 1 Hz
proc eqn::flicker_fit {rows} {
    variable flicker_slopes
    if {[llength $rows] < 4} {
        error "flicker_fit: [llength $rows] rows, fewer than the four that a slope, K and a floor need"
    }
    set previous 0.0
    foreach row $rows {
        if {[llength $row] != 2} {
            error "flicker_fit: row '$row' is not a frequency and a density"
        }
        lassign $row frequency density
        positive flicker_fit frequency $frequency density $density
        if {$frequency <= $previous} {
            error "flicker_fit: frequency $frequency does not rise"
        }
        set previous $frequency
    }

    # least squares of the relative error for each slope; K and the floor
    # are linear in it, and neither may fall below zero
    lassign $flicker_slopes least most
    set best ""
    for {set i 0} {$i <= round(($most - $least)*100)} {incr i} {
        set slope [expr {round(($least + $i*0.01)*100.0)/100.0}]
        set aa 0.0
        set ab 0.0
        set bb 0.0
        set a1 0.0
        set b1 0.0
        foreach row $rows {
            lassign $row frequency density
            set a [expr {$frequency**(-$slope)/$density}]
            set b [expr {1.0/$density}]
            set aa [expr {$aa + $a*$a}]
            set ab [expr {$ab + $a*$b}]
            set bb [expr {$bb + $b*$b}]
            set a1 [expr {$a1 + $a}]
            set b1 [expr {$b1 + $b}]
        }
        set det [expr {$aa*$bb - $ab*$ab}]
        set k [expr {$det > 0 ? ($a1*$bb - $b1*$ab)/$det : -1.0}]
        set white [expr {$det > 0 ? ($aa*$b1 - $ab*$a1)/$det : -1.0}]
        if {$white < 0} {
            set white 0.0
            set k [expr {$a1/$aa}]
        }
        if {$k < 0} {
            set k 0.0
            set white [expr {$b1/$bb}]
        }
        set residual 0.0
        foreach row $rows {
            lassign $row frequency density
            set residual [expr {$residual + (($k*$frequency**(-$slope) + $white)/$density - 1.0)**2}]
        }
        if {$best eq "" || $residual < [dict get $best residual]} {
            set best [dict create k_v2_hz $k slope $slope white_v2_hz $white residual $residual]
        }
    }
    return $best
}

# 1/f part and white floor of one device of width W at a bias, fitted to the
# noise table's columns up to flicker_top_hz
proc eqn::device_flicker {table corner l_um vds_v id_w_ua_um w_um} {
    variable flicker_top_hz
    set rows [lmap row [device_noise $table $corner $l_um $vds_v $id_w_ua_um $w_um] {
        if {[lindex $row 0] > $flicker_top_hz*1.0001} continue
        set row
    }]
    if {[llength $rows] < 4} {
        error "[dict get $table path]: [llength $rows] noise columns up to [format %g $flicker_top_hz] Hz, fewer than four"
    }
    flicker_fit $rows
}

# Window weight of a density u^-slope in u = f window:
# the integral of u^-slope 4 sin^2(pi u)/(1 + (2 pi u/x)^2) over u. Pieces
# halve towards u = 0, where u^(2 - slope) and the branch's pole at u = x/2pi
# need them; above u = 40 sin^2 is taken at its mean of 1/2.
proc eqn::flicker_weight_at {slope x} {
    variable gauss_six
    positive flicker_weight slope $slope x $x
    set pi [expr {acos(-1)}]
    set top 40
    set pieces [list 0.0 [expr {2.0**-12}]]
    for {set low [expr {2.0**-12}]} {$low < 1.0} {set low [expr {2.0*$low}]} {
        lappend pieces $low [expr {2.0*$low}]
    }
    for {set n 1} {$n < $top} {incr n} {
        lappend pieces $n [expr {$n + 1}]
    }
    set sum 0.0
    foreach {a b} $pieces {
        set h [expr {$b - $a}]
        foreach {node weight} $gauss_six {
            set u [expr {$a + $h*$node}]
            set sum [expr {$sum + $h*$weight*$u**(-$slope)*4.0*sin($pi*$u)**2/(1.0 + (2.0*$pi*$u/$x)**2)}]
        }
    }
    expr {$sum + 2.0*($x/(2.0*$pi))**2*$top**(-($slope + 1.0))/($slope + 1.0)}
}

# The same, interpolated in x between grid points that are kept, because the
# sizer asks for it at every corner of hundreds of points
proc eqn::flicker_weight {slope x} {
    variable flicker_step
    variable flicker_weights
    positive flicker_weight slope $slope x $x
    set index [expr {int(floor($x/$flicker_step))}]
    set values {}
    foreach node [list $index [expr {$index + 1}]] {
        set key [list [format %.6g $slope] $node]
        if {![dict exists $flicker_weights $key]} {
            dict set flicker_weights $key [expr {$node == 0 ? 0.0
                : [flicker_weight_at $slope [expr {$node*$flicker_step}]]}]
        }
        lappend values [dict get $flicker_weights $key]
    }
    lassign $values low high
    set t [expr {$x/$flicker_step - $index}]
    expr {$low + $t*($high - $low)}
}

# Power that the window passes of K/f^slope at the branch input (V^2), with
# the branch's tau: K window^(slope - 1) times the weight
proc eqn::flicker_power {k_v2_hz slope tau_s window_s} {
    nonnegative flicker_power K $k_v2_hz
    positive flicker_power slope $slope
    set x [window_ratio $tau_s $window_s]
    expr {$k_v2_hz*$window_s**($slope - 1.0)*[flicker_weight $slope $x]}
}

# ENC of 1/f densities at a branch input, each a K and a slope, through the
# gated window; charge_gain is the volts at the branch input per coulomb at
# the channel's input, as for enc_white
proc eqn::enc_flicker {pairs charge_gain_v_c tau_s window_s} {
    positive enc_flicker "charge gain" $charge_gain_v_c
    if {[llength $pairs] % 2} {
        error "enc_flicker: '$pairs' is not pairs of K and slope"
    }
    set settled [expr {1.0 - exp(-[window_ratio $tau_s $window_s])}]
    set power 0.0
    foreach {k slope} $pairs {
        set power [expr {$power + [flicker_power $k $slope $tau_s $window_s]}]
    }
    electrons [expr {sqrt($power)/($charge_gain_v_c*$settled)}]
}

# Pairs of K and slope with every K scaled
proc eqn::scale_flicker {pairs factor} {
    nonnegative scale_flicker factor $factor
    set scaled {}
    foreach {k slope} $pairs {
        lappend scaled [expr {$k*$factor}] $slope
    }
    return $scaled
}

# Noise and shaping equations
package require Tcl 8.6
package provide eqn 0.1

# Every figure is in SI units (F, ohm, S, A, s, V) unless its name says
# otherwise; temperatures are in degrees C and ENC is in electrons.
namespace eval eqn {
    variable here [file dirname [file normalize [info script]]]
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable zero_c 273.15

    # channel noise factor of 8kT/3gm (thesis 2.6)
    variable gamma [expr {2.0/3.0}]
}

# Stop unless every named value is a number above zero
proc eqn::positive {what args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "$what: $name must be a number above 0, not '$value'"
        }
    }
}

# Stop unless every named value is a number not below zero
proc eqn::nonnegative {what args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || $value < 0 || $value == Inf} {
            error "$what: $name must be a number not below 0, not '$value'"
        }
    }
}

proc eqn::kelvin {temp_c} {
    variable zero_c
    if {![string is double -strict $temp_c] || $temp_c <= -$zero_c} {
        error "temperature must be a number above -273.15 C, not '$temp_c'"
    }
    expr {$temp_c + $zero_c}
}

proc eqn::kt {temp_c} {
    variable boltzmann
    expr {$boltzmann*[kelvin $temp_c]}
}

proc eqn::electrons {charge_c} {
    variable electron
    expr {$charge_c/$electron}
}

# Quadrature sum
proc eqn::quadrature {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + $value*$value}]
    }
    expr {sqrt($sum)}
}

foreach part {noise shaping density flicker budget pulse gain example} {
    source [file join $eqn::here $part.tcl]
}
unset part

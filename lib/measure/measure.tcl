# Bench figures
package require Tcl 8.6
package provide measure 0.1

namespace eval measure {
    variable here [file dirname [file normalize [info script]]]
    variable electron 1.602176634e-19
}

foreach part {tables noise linearity runs} {
    source [file join $measure::here $part.tcl]
}
unset part

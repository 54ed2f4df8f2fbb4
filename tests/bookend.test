# bookend command tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set bookend [file join [file dirname $tests_dir] bin bookend]
set cases [file join $tests_dir cases]

# run bookend, return exit status and last line of output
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
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc check_case {name} {
    bookend check [file join $::cases $name]
}

test check-default {default spec passes} -body {
    bookend check [file join [file dirname $tests_dir] spec channel.tcl]
} -match glob -result {0 {bookend: *spec/channel.tcl is a complete spec}}

test check-missing-key {missing key is named} -body {
    check_case spec_missing_key.tcl
} -match glob -result {1 {bookend: *spec_missing_key.tcl: missing key cd_pf}}

test check-garbled {unbalanced brace fails} -body {
    check_case spec_garbled.tcl
} -match glob -result {1 {bookend: *spec_garbled.tcl: not a spec dict (unmatched open brace in list)}}

test check-missing-file {missing file fails} -body {
    check_case no_such_spec.tcl
} -match glob -result {1 {bookend: *no_such_spec.tcl: no such spec file}}

test check-bad-number {cd_pf abc fails} -body {
    check_case spec_bad_number.tcl
} -match glob -result {1 {bookend: *: cd_pf must be a number in pF, not 'abc'}}

test check-unit-suffix {unit in the value fails} -body {
    check_case spec_unit_suffix.tcl
} -match glob -result {1 {bookend: *: cd_pf must be a number in pF, not '100pF'}}

test check-zero {cd_pf 0 fails} -body {
    check_case spec_zero_cd.tcl
} -match glob -result {1 {bookend: *: cd_pf must be above 0, not 0}}

test check-polarity {unknown polarity fails} -body {
    check_case spec_bad_polarity.tcl
} -match glob -result {1 {bookend: *: polarity must be one of holes, electrons, not 'both'}}

test check-unknown-key {misspelt key fails} -body {
    check_case spec_unknown_key.tcl
} -match glob -result {1 {bookend: *: unknown key cd_pF}}

test check-twice {key given twice fails} -body {
    check_case spec_twice.tcl
} -match glob -result {1 {bookend: *: key vdd_v is given twice}}

test flow-bad-spec {flow stops before make on a bad spec} -body {
    bookend flow [file join $cases spec_missing_key.tcl]
} -match glob -result {1 {bookend: *: missing key cd_pf}}

test not-built {unbuilt command fails} -body {
    bookend calibrate
} -result {1 {bookend: calibrate is not built yet}}

test unknown-command {unknown command fails} -body {
    bookend frobnicate
} -match glob -result {1 {bookend: unknown command 'frobnicate'*}}

cleanupTests

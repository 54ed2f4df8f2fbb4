# Channel benches at the bench crossings
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $tests_dir helpers.tcl]
lappend auto_path [file join $root lib]
package require charz
package require measure

set scratch [file join $root build tests crossings]
file delete -force $scratch
file mkdir $scratch

# the max of a [[spec]] row of the limits file
proc spec_max {name} {
    set text [read_file [file join $::root signoff channel.limits.toml]]
    foreach table [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $table 1]
        set next [string first {[[} $text $start]
        set body [string range $text $start [expr {$next < 0 ? "end" : $next - 1}]]
        if {[regexp -line "^name\\s*=\\s*\"$name\"\\s*$" $body]
                && [regexp -line {^max\s*=\s*([0-9.eE+-]+)\s*$} $body -> max]} {
            return $max
        }
    }
    error "no max for the spec row $name"
}

set bench [charz::read_lines [file join $root benches linearity.sp] "linearity bench"]
set corner_tt {name tt process tt res typ cap typ vdd 1.8 temp 27}

test crossings-codes {a corner's codes replace the bench's own, and its vdd its .param vdd} -body {
    set lines [measure::bench_lines [dict merge $corner_tt {vdd 1.71 gain_code 9 x8_code 15}] $bench]
    lsearch -all -inline -regexp $lines {^\.param (vdd|gain_code)}
} -result {{.param vdd=1.71 iref_ua=10 cd_pf=100 load_pf=2} {.param gain_code=9 x8_code=15}}

test crossings-codes-default {a corner without codes leaves the bench's} -body {
    lsearch -all -inline -glob [measure::bench_lines $corner_tt $bench] {.param gain_code*}
} -result {{.param gain_code=6 x8_code=8}}

test crossings-code-missing {a code that the bench does not set fails} -body {
    failure {measure::bench_lines [dict merge $corner_tt {gain_code 9}] [list title ".param vdd=1.8"]}
} -result {corner tt gives gain_code, which the bench sets 0 times in a .param line, not once}

test crossings-code-garbled {a code past 15 or not a whole number fails} -body {
    list [failure {measure::bench_lines [dict merge $corner_tt {gain_code 16}] $bench}] \
        [failure {measure::bench_lines [dict merge $corner_tt {x8_code 7.5}] $bench}]
} -result {{corner tt: gain_code must be a whole number from 0 to 15, not '16'} {corner tt: x8_code must be a whole number from 0 to 15, not '7.5'}}

test crossings-spec-max {the limits of both INL rows are read from the specification} -body {
    list [spec_max inl_x1] [spec_max inl_x8] [failure {spec_max no_such_row}]
} -result {0.5 0.5 {no max for the spec row no_such_row}}

# run the linearity bench at each bench crossing
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk_root sky130A libs.tech combined]
set netlists [lsort [glob [file join $root netlists *.spice]]]
set crossings [dict get [charz::read_corners [file join $root spec bench_crossings.toml]] corners]
foreach corner $crossings {
    set name [dict get $corner name]
    puts "crossings tests: linearity bench at $name (codes [dict get $corner gain_code] and [dict get $corner x8_code]), 17 transients"
    if {[catch {
        lassign [measure::run_bench [file join $scratch $name] "linearity at $name" $kit $corner \
            $netlists $bench] log
        measure::linearity_figures $log 10
    } figures]} {
        set figures [dict create error $figures]
    }
    dict for {key value} $figures {
        puts "    $name $key $value"
    }
    foreach output {x1 x8} {
        test crossings-inl-$output-$name "INL $output at $name within the specification's row" -body {
            if {[dict exists $figures error]} {
                return "the bench failed: [dict get $figures error]"
            }
            set inl [dict get $figures inl_${output}_pct]
            met_or_listed [expr {$inl <= [spec_max inl_$output]}] crossing:inl_$output/$name \
                [format "INL %s %.3f %%FS at %s against %s" $output $inl $name [spec_max inl_$output]]
        } -result ok
    }
}

cleanupTests

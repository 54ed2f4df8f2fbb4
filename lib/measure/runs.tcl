# Bench runs outside sign-off

namespace eval measure {}

# The corner of a set that has the name
proc measure::named_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner named $name"
}

# A bench's lines after its title with the corner's vdd, and with each code
# that the corner gives (gain_code, x8_code) in place of the bench's own; a
# code that the bench has no .param for fails
proc measure::bench_lines {corner bench_lines} {
    set lines [lmap line [lrange $bench_lines 1 end] {
        regsub {^\.param vdd=[0-9.]+} $line ".param vdd=[dict get $corner vdd]"
    }]
    foreach key {gain_code x8_code} {
        if {![dict exists $corner $key]} {
            continue
        }
        set code [dict get $corner $key]
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "corner [dict get $corner name]: $key must be a whole number from 0 to 15, not '$code'"
        }
        set found 0
        set lines [lmap line $lines {
            if {[regexp {^\.param\M} $line]} {
                incr found [regsub "\\m$key=\\d+\\M" $line "$key=$code" line]
            }
            set line
        }]
        if {$found != 1} {
            error "corner [dict get $corner name] gives $key, which the bench sets $found times in a .param line, not once"
        }
    }
    return $lines
}

# Write a bench at a corner into a fresh folder and run ngspice there as
# sign-off runs it: the kit's model cards, the corner's temperature and vdd,
# an .include of each netlist, and the bench's lines after its title with the
# corner's codes. The log and the figures it prints as name = number come
# back; a failed run or an error in the log fails.
proc measure::run_bench {folder title kit corner netlists bench_lines} {
    package require charz
    set lines [bench_lines $corner $bench_lines]
    file delete -force $folder
    file mkdir $folder
    set deck [list "* $title" {*}[charz::model_cards $kit $corner] ".temp [dict get $corner temp]" \
        {*}[lmap path $netlists {string cat ".include " [file normalize $path]}] {*}$lines]
    charz::write_file [file join $folder run.sp] [join $deck \n]\n
    # start ngspice as sign-off does for sky130, with the project's [spice] init
    charz::write_file [file join $folder .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"
        "set ngbehavior=hsa" "set enable_noisy_r"
    } \n]\n
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1"} message]} {
        error "ngspice failed ($message), see [file join $folder run.log]"
    }
    set log [join [charz::read_lines [file join $folder run.log] "ngspice log"] \n]
    if {[regexp -line -nocase {^.*\m(error|singular|timestep too small)\M.*$} $log line]} {
        error "ngspice reported: [string trim $line]"
    }
    set values {}
    foreach {-> key value} [regexp -all -inline -line {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $log] {
        if {[charz::is_number $value]} {
            dict set values $key $value
        }
    }
    list $log $values
}

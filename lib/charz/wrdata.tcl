# wrdata reader

namespace eval charz {}

# Plain decimal number, as ngspice and the kit write them
proc charz::is_number {word} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $word
}

# Lines of a text file, or an error naming what the file should have been
proc charz::read_lines {path what} {
    if {![file isfile $path]} {
        error "$path: no such $what"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Read a file that ngspice wrote with wr_singlescale, wr_vecnames and
# appendwrite: blocks of a header line and rows of numbers. Every header must
# name exactly the expected vectors, and every row must hold one number for
# each; anything else stops the read with the file and line.
proc charz::read_wrdata {path names} {
    set lines [read_lines $path "wrdata file"]
    set rows {}
    set header_seen 0
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {![is_number [lindex $words 0]]} {
            if {$words ne $names} {
                error "$path:$number: header '[join $words]' is not '[join $names]'"
            }
            set header_seen 1
            continue
        }
        if {!$header_seen} {
            error "$path:$number: numbers before any header"
        }
        if {[llength $words] != [llength $names]} {
            error "$path:$number: garbled line, [llength $words] values for [llength $names] vectors: '[string trim $line]'"
        }
        foreach word $words {
            if {![is_number $word]} {
                error "$path:$number: garbled line, '$word' is not a number: '[string trim $line]'"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# Fail on an ngspice log that shows an error or an unfinished control block
proc charz::check_log {path} {
    if {![file isfile $path]} {
        error "$path: no ngspice log"
    }
    set text [join [read_lines $path "ngspice log"] \n]
    if {[regexp -line -nocase {^.*\m(error|fatal|aborted|singular|timestep too small)\M.*$} $text line]} {
        error "$path: ngspice reported: [string trim $line]"
    }
    if {[string first "charz: deck finished" $text] < 0} {
        error "$path: the deck did not finish"
    }
}

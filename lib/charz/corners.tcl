# Corners and model loads

namespace eval charz {}

# Read the kit and the [[corner]] tables of a limits file. Only the lines of
# corner tables and the top-level keys are parsed; other tables are passed over.
proc charz::read_corners {path} {
    set lines [read_lines $path "limits file"]

    set kit ""
    set corners {}
    set table top
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }

        # table headers
        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $text -> name]} {
            set table $name
            if {$table eq "corner"} {
                lappend corners [dict create line $number]
            }
            continue
        }
        if {[regexp {^\[} $text]} {
            set table other
            continue
        }
        if {$table ni {top corner}} {
            continue
        }

        # key = value, where value is a quoted string or a number
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*(#.*)?$} $text -> key value]} {
            error "$path:$number: not a key = value line: '$text'"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {![is_number $value]} {
            error "$path:$number: $key has no readable value: '$value'"
        }
        if {$table eq "top"} {
            if {$key eq "kit"} {
                set kit $value
            }
            continue
        }
        set corner [lindex $corners end]
        if {[dict exists $corner $key]} {
            error "$path:$number: $key is given twice in one corner"
        }
        lset corners end [dict set corner $key $value]
    }

    if {$kit eq ""} {
        error "$path: no kit is named"
    }
    if {[llength $corners] == 0} {
        error "$path: no \[\[corner\]\] table"
    }

    # check each corner
    set checked {}
    set names {}
    foreach corner $corners {
        set where "$path:[dict get $corner line]"
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$where: corner has no $key"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            error "$where: corner $name is given twice"
        }
        lappend names $name
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$where: corner $name: process must be one of tt ss ff sf fs, not '[dict get $corner process]'"
        }
        foreach key {vdd temp} {
            if {![is_number [dict get $corner $key]]} {
                error "$where: corner $name: $key must be a number"
            }
        }
        if {!([dict get $corner vdd] > 0)} {
            error "$where: corner $name: vdd must be above 0"
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typ
            }
            if {[dict get $corner $key] ni {typ low high}} {
                error "$where: corner $name: $key must be low or high, not '[dict get $corner $key]'"
            }
        }
        if {([dict get $corner res] eq "typ") != ([dict get $corner cap] eq "typ")} {
            error "$where: corner $name: the kit moves res and cap together, so give both or neither"
        }
        dict unset corner line
        lappend checked $corner
    }
    return [dict create kit $kit corners $checked]
}

# Corners of a limits file followed by those of a crossings file, if one is given
proc charz::corner_set {limits crossings} {
    set setup [read_corners $limits]
    if {$crossings eq ""} {
        return $setup
    }
    set extra [read_corners $crossings]
    if {[dict get $extra kit] ne [dict get $setup kit]} {
        error "$crossings: kit [dict get $extra kit] is not the kit of $limits ([dict get $setup kit])"
    }
    set names [lmap corner [dict get $setup corners] {dict get $corner name}]
    foreach corner [dict get $extra corners] {
        if {[dict get $corner name] in $names} {
            error "$crossings: corner [dict get $corner name] is also in $limits"
        }
        dict lappend setup corners $corner
    }
    return $setup
}

# Folder of the kit's combined ngspice models
proc charz::kit_models {kit} {
    global env
    if {$kit ne "sky130"} {
        error "kit $kit is not on this machine: only sky130 (sky130A under PDK_ROOT) can be characterised"
    }
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)]} {
        set pdk_root $env(PDK_ROOT)
    }
    set folder [file join $pdk_root sky130A libs.tech combined]
    if {![file isfile [file join $folder sky130.lib.spice]]} {
        error "kit $kit: no $folder/sky130.lib.spice (is PDK_ROOT right?)"
    }
    return $folder
}

# Cards of one section of sky130.lib.spice, with whole paths and the sections
# it calls written out
proc charz::library_section {path section} {
    set lines [read_lines $path "model library"]

    # find the section's lines
    set first [lsearch -regexp $lines "^\\.lib\\s+$section\\s*\$"]
    if {$first < 0} {
        error "$path: no section $section"
    }
    set last [lsearch -start $first -regexp $lines {^\.endl}]
    if {$last < 0} {
        error "$path: section $section has no .endl"
    }
    set body [lrange $lines $first+1 $last-1]
    set folder [file dirname $path]
    set cards {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set words [lmap word $words {string trim $word "\"'"}]
        switch -- [lindex $words 0] {
            .lib {
                lappend cards {*}[library_section [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            .include {
                lappend cards ".include [file join $folder [lindex $words 1]]"
            }
            default {
                if {[string index $line 0] eq "."} {
                    lappend cards $line
                }
            }
        }
    }
    return $cards
}

# Model load for one corner: the process section, with the resistor and
# capacitor corner swapped in, because the kit pairs them with tt only
proc charz::model_cards {folder corner} {
    set cards [library_section [file join $folder sky130.lib.spice] [dict get $corner process]]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res eq "typ"} {
        return $cards
    }
    set text [join $cards \n]
    if {[string first res_nom $text] < 0 || [string first res_typical__cap_typical $text] < 0} {
        error "section [dict get $corner process] of sky130.lib.spice names no passive corner to replace"
    }
    set text [string map [list res_nom res_$res cap_nom cap_$cap \
        res_typical__cap_typical res_${res}__cap_$cap] $text]
    foreach card [split $text \n] {
        if {[regexp {^\.include (.*)$} $card -> file] && ![file isfile $file]} {
            error "corner [dict get $corner name]: the kit has no $file"
        }
    }
    return [split $text \n]
}

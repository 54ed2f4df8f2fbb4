#!/usr/bin/env tclsh
# x8 path and ENC budget tables
# usage: tclsh doc/runs/chain_table.tcl sizing/channel.tcl candidates|budget [CORNER...]

proc fail {message} {
    puts stderr "chain_table: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: chain_table.tcl SIZING candidates|budget \[CORNER...\]"
}
lassign $argv path kind
if {[catch {open $path r} channel]} {
    fail $channel
}
set text [read $channel]
close $channel
regsub -all -line {^\s*#.*$} $text {} text
if {[catch {dict get $text chain} chain]} {
    fail "$path: no chain"
}

proc cell {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return $value
}

proc header {columns} {
    puts ".. list-table::\n   :header-rows: 1\n"
    puts "   * - [lindex $columns 0]"
    foreach column [lrange $columns 1 end] {
        puts "     - $column"
    }
}

# one column a candidate, its best point or its nearest
proc candidates {chain} {
    set names {}
    dict for {name row} [dict get $chain x8_path] {
        if {$name ni {chosen chosen_fails}} {
            lappend names $name
        }
    }
    header [list figure {*}[lmap name $names {format "(%s) %s" $name [dict get $chain x8_path $name label]}]]
    foreach figure {result x c1x8_pf c2x8_pf r1x8_ohm worst_corner worst_enc_x8_e deficit_pct gap_spread_pct
            real_gap_spread_pct gain_spread_pct peak_ota_ua peak_gain8_ua current_ma channel_current_ma} {
        puts "   * - ``$figure``"
        foreach name $names {
            set row [dict get $chain x8_path $name]
            if {![dict exists $row $figure]} {
                fail "candidate $name has no $figure"
            }
            puts "     - [cell [dict get $row $figure]]"
        }
    }
    set terms [dict keys [dict get $chain x8_path [lindex $names 0] terms_x8]]
    foreach term $terms {
        puts "   * - ENC ``$term`` at the worst corner"
        foreach name $names {
            puts "     - [cell [dict get $chain x8_path $name terms_x8 $term]]"
        }
    }
    foreach name $names {
        set fails [dict get $chain x8_path $name fails]
        if {[llength $fails]} {
            puts "\n($name) fails: [join $fails {; }]."
        }
    }
}

# one row a term, x8 and x1 at each corner named
proc budget {chain corners} {
    set columns {term}
    foreach corner $corners {
        if {![dict exists $chain predictions $corner]} {
            fail "no predictions at $corner"
        }
        lappend columns "x8 $corner" "x1 $corner"
    }
    header $columns
    set terms [dict keys [dict get $chain predictions [lindex $corners 0] terms_x1]]
    foreach term [dict keys [dict get $chain predictions [lindex $corners 0] terms_x8]] {
        puts "   * - ``$term``"
        foreach corner $corners {
            puts "     - [cell [dict get $chain predictions $corner terms_x8 $term]]"
            if {[dict exists $chain predictions $corner terms_x1 $term]} {
                puts "     - [cell [dict get $chain predictions $corner terms_x1 $term]]"
            } else {
                puts "     - "
            }
        }
    }
    puts "   * - total"
    foreach corner $corners {
        puts "     - [cell [dict get $chain predictions $corner enc_x8_e]]"
        puts "     - [cell [dict get $chain predictions $corner enc_x1_e]]"
    }
}

switch -- $kind {
    candidates {
        candidates $chain
    }
    budget {
        if {[llength $argv] < 3} {
            fail "budget needs at least one corner"
        }
        budget $chain [lrange $argv 2 end]
    }
    default {
        fail "unknown table '$kind' (candidates or budget)"
    }
}

# Guard ring check

namespace eval guard {
    variable margin_um 2.0
    variable gate_types pfet,pfetlvt,pfetmvt,pfethvt
    variable tap_types nsd,nsc
    variable tap_layers {nsubdiff nsubdiffcont}
}

proc guard::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc guard::fail {reason} {
    return -code error -errorcode GUARD $reason
}

# Check the GDS framing before Magic reads it
# Magic reads a file that is not GDS, or is cut short, without raising a Tcl
# error, so the first record must be HEADER and the last one ENDLIB.
proc guard::check_gds {path} {
    if {![file exists $path]} {fail "no GDS file $path"}
    if {![file isfile $path] || ![file readable $path]} {fail "cannot read $path"}
    set f [open $path rb]
    set data [read $f]
    close $f
    if {[string range $data 0 3] ne "\x00\x06\x00\x02"} {
        fail "$path is not a GDS file (no HEADER record)"
    }

    # allow zero padding after ENDLIB
    set end [string last "\x00\x04\x04\x00" $data]
    if {$end < 0 || [string trimright [string range $data $end+4 end] \x00] ne ""} {
        fail "$path is cut short or garbled (no ENDLIB record at the end)"
    }
}

# Find the input device instances and their bboxes
proc guard::find_rows {cell pattern} {
    load $cell
    units internal
    select top cell
    expand
    set rows {}
    foreach inst [lsort [instance list children]] {
        set def [instance list celldef $inst]
        if {![string match $pattern $def]} continue
        select clear
        select cell $inst
        lappend rows [list $inst $def [select bbox]]
    }
    select clear
    return $rows
}

# Read the rects of a saved .mag by layer
# Coordinates are Magic internal units, which the magscale line must confirm.
proc guard::read_rects {path} {
    variable tap_layers
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set scale [lrange [tech lambda] 0 1]
    set layer ""
    set rects [dict create]
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer ni [list checkpaint end {*}$tap_layers]} {
                fail "unexpected layer $layer in $path"
            }
            continue
        }
        switch -regexp -- $line {
            {^(magic|tech \S+|timestamp \d+)?$} {}
            {^magscale } {
                if {[lrange $line 1 2] ne $scale} {
                    fail "$path has magscale [lrange $line 1 2], not $scale"
                }
            }
            {^rect -?\d+ -?\d+ -?\d+ -?\d+$} {
                if {$layer ne "checkpaint"} {dict lappend rects $layer [lrange $line 1 4]}
            }
            default {fail "cannot parse line '$line' in $path"}
        }
    }
    return $rects
}

# Save the n-tap paint in a window and read it back
proc guard::save_taps {window path} {
    variable tap_types
    box values {*}$window
    select clear
    select area $tap_types
    file delete $path.mag
    select save $path
    select clear
    if {![file exists $path.mag]} {fail "Magic did not write $path.mag"}
    return [read_rects $path.mag]
}

# Flood the compressed grid from the gate region
# Returns 1 when the fill stays inside the taps, 0 when it reaches the window
# edge. The cells of the grid lie between adjacent distinct coordinates.
proc guard::enclosed {rects window seed} {
    set xs {}
    set ys {}
    foreach r [list $window $seed {*}$rects] {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set i 0
    foreach x $xs {set xi($x) $i; incr i}
    set j 0
    foreach y $ys {set yj($y) $j; incr j}

    # mark tap cells
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        for {set i $xi($x1)} {$i < $xi($x2)} {incr i} {
            for {set j $yj($y1)} {$j < $yj($y2)} {incr j} {
                set tap($i,$j) 1
            }
        }
    }

    # seed from the free cells of the gate region
    lassign $seed x1 y1 x2 y2
    set queue {}
    for {set i $xi($x1)} {$i < $xi($x2)} {incr i} {
        for {set j $yj($y1)} {$j < $yj($y2)} {incr j} {
            if {[info exists tap($i,$j)]} continue
            set seen($i,$j) 1
            lappend queue $i $j
        }
    }
    if {[llength $queue] == 0} {fail "n-tap covers the whole gate region"}

    # fill through free cells
    set k 0
    while {$k < [llength $queue]} {
        set i [lindex $queue $k]
        set j [lindex $queue [expr {$k + 1}]]
        incr k 2
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {return 0}
        foreach {a b} [list [expr {$i + 1}] $j [expr {$i - 1}] $j $i [expr {$j + 1}] $i [expr {$j - 1}]] {
            if {[info exists seen($a,$b)] || [info exists tap($a,$b)]} continue
            set seen($a,$b) 1
            lappend queue $a $b
        }
    }
    return 1
}

proc guard::run {} {
    variable margin_um
    variable gate_types
    set gds [setting GUARD_GDS ""]
    set cell [setting GUARD_CELL ""]
    if {$gds eq ""} {fail "GUARD_GDS is not set"}
    if {$cell eq ""} {fail "GUARD_CELL is not set"}
    set pattern [setting GUARD_DEVICE ${cell}_in*]
    set work [setting GUARD_WORK build/guard]
    puts "guard: reading $gds"

    # read the layout
    check_gds $gds
    units internal
    snap internal
    set before [cellname list allcells]
    gds read $gds
    if {[llength [cellname list allcells]] <= [llength $before]} {
        fail "no cells read from $gds"
    }
    if {[cellname list exists $cell] eq "0"} {fail "no cell $cell in $gds"}

    # find the input rows
    set rows [find_rows $cell $pattern]
    if {[llength $rows] == 0} {fail "no subcell matching $pattern in $cell"}
    puts "guard: input rows [join [lmap row $rows {lindex $row 0}] {, }]"

    # take the whole cell plus a margin as the window
    units microns
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box values [expr {$x1 - $margin_um}] [expr {$y1 - $margin_um}] \
        [expr {$x2 + $margin_um}] [expr {$y2 + $margin_um}]
    units internal
    set window [box values]

    # save the n-tap paint of the flattened cell
    set flat guard_check_flat
    set merged guard_check_taps
    foreach name [list $flat $merged] {
        if {[cellname list exists $name] ne "0"} {fail "cell $name is already in $gds"}
    }
    flatten $flat
    load $flat
    units internal
    file mkdir $work
    set stem [file join [file normalize $work] $cell]
    set found [save_taps $window ${stem}_taps]
    if {[dict size $found] == 0} {fail "no n-tap in $cell"}

    # repaint contacts and diffusion as one layer, so that the fill sees whole strips
    cellname create $merged
    load $merged
    units internal
    set total 0
    dict for {layer rects} $found {
        foreach rect $rects {
            box values {*}$rect
            paint nsd
            incr total
        }
    }
    set path ${stem}_taps_merged
    file delete $path.mag
    save $path
    set rects [read_rects $path.mag]
    if {[dict keys $rects] ne "nsubdiff"} {fail "$path.mag holds [dict keys $rects]"}
    set rects [dict get $rects nsubdiff]
    puts "guard: [llength $rects] n-tap rects in $cell, merged from $total"

    # fill from each row's gates
    load $flat
    units internal
    set open {}
    foreach row $rows {
        lassign $row inst def bbox
        box values {*}$bbox
        select clear
        select area $gate_types
        set paint [lindex [what -list] 0]
        set seed [select bbox]
        select clear
        if {[llength $paint] > 0} {
            set from "gates"
        } else {
            lassign $bbox bx1 by1 bx2 by2
            set cx [expr {($bx1 + $bx2) / 2}]
            set cy [expr {($by1 + $by2) / 2}]
            set seed [list $cx $cy [expr {$cx + 1}] [expr {$cy + 1}]]
            set from "bbox centre"
        }
        if {[enclosed $rects $window $seed]} {
            puts "guard: $inst ($def) closed, filled from its $from"
        } else {
            puts "guard: $inst ($def) open, filled from its $from"
            lappend open "$inst ($def)"
        }
    }
    if {[llength $open] > 0} {
        fail "ring open around [join $open {, }] of $cell"
    }
    return "closed around [llength $rows] input rows of $cell"
}

# Print exactly one verdict line last, whatever happens
if {[catch {guard::run} verdict options]} {
    if {[dict get $options -errorcode] ne "GUARD"} {
        puts $::errorInfo
        set verdict "error: $verdict"
    }
    set verdict "FAIL $verdict"
}
puts "guard ring: $verdict"
quit -noprompt

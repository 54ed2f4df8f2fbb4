# Magic layout helpers

namespace eval lay {
    variable top ""
    variable gds_dir build/gds
    variable grid 0.005
}

# Round to the manufacturing grid
proc lay::round {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc lay::rect {x1 y1 x2 y2} {
    return [list [lay::round $x1] [lay::round $y1] [lay::round $x2] [lay::round $y2]]
}

proc lay::set_box {rect} {
    lassign $rect x1 y1 x2 y2
    magic::box values [lay::round $x1] [lay::round $y1] [lay::round $x2] [lay::round $y2]
}

# Open an empty top cell
proc lay::start {cell} {
    variable top $cell
    drc off
    cellname create $cell
    load $cell
    units microns
    snap internal
    box values 0 0 0 0
    puts "lay: drawing $cell"
}

# Find the paint of some layers inside a rectangle
# Returns the bounding box in top-cell microns, or {} if there is none.
proc lay::area {layers rect} {
    lay::set_box $rect
    select clear
    select area $layers
    set found [select bbox]
    select clear
    lassign $found x1 y1 x2 y2
    if {$x2 - $x1 < 0.004} {return {}}
    return $found
}

# Find the paint or stop
proc lay::must {layers rect what} {
    set found [lay::area $layers $rect]
    if {$found eq {}} {error "lay: no $layers found for $what in $rect"}
    return $found
}

# Draw a kit device in its own subcell
# The device's own origin lands at (x, y). Returns a dict with the cell,
# the instance, its bbox and the terminals found for its class.
proc lay::device {name device x y args} {
    variable top
    set cell ${top}_$name
    set params [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    set params [sky130::${device}_check $params]

    # draw the generator into a fresh cell
    cellname create $cell
    load $cell
    units internal
    box values 0 0 0 0
    sky130::${device}_draw $params
    property library sky130
    property gencell $device
    property parameters $params

    # place it in the top cell
    load $top
    units microns
    box values 0 0 0 0
    set inst [getcell $cell child 0 0 parent [lay::round $x] [lay::round $y]]
    expand
    set bbox [box values]
    select clear
    set result [dict create cell $cell inst $inst bbox $bbox params $params]
    switch [dict get $params class] {
        mosfet    {set result [dict merge $result [lay::mos_terminals $bbox $params]]}
        capacitor {set result [dict merge $result [lay::cap_terminals $bbox]]}
        resistor  {set result [dict merge $result [lay::res_terminals $bbox]]}
    }
    puts "lay: placed $device as $cell at $bbox"
    return $result
}

# Find strips, gate pads and diffusion of a placed MOS
proc lay::mos_terminals {bbox params} {
    lassign $bbox bx1 by1 bx2 by2
    set nf [dict get $params nf]
    set contact [lay::must pdc,ndc $bbox "diffusion contacts"]
    lassign $contact cx1 cy1 cx2 cy2
    set pitch [lay::round [expr {($cx2 - $cx1 - 0.17) / $nf}]]

    # source and drain strips
    set x0 [expr {$cx1 + 0.085}]
    set half [expr {$pitch / 2.0 - 0.01}]
    # take a narrow window, so that a neighbour's metal is not taken in
    lassign [lay::must m1 [list [expr {$x0 - 0.2}] $cy1 [expr {$x0 + 0.2}] $cy2] strip] sx1 - sx2 -
    lassign [lay::must m1 [list [expr {$x0 - 0.01}] $by1 [expr {$x0 + 0.01}] $by2] strip] - sy1 - sy2
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        set dx [expr {$j * $pitch}]
        lappend strips [lay::rect [expr {$sx1 + $dx}] $sy1 [expr {$sx2 + $dx}] $sy2]
    }

    # gate pads above and below the diffusion
    set gx [expr {$x0 + $pitch / 2.0}]
    set window [list [expr {$gx - $half}] $sy2 [expr {$gx + $half}] $by2]
    set top_pad [lay::area m1 $window]
    set window [list [expr {$gx - $half}] $by1 [expr {$gx + $half}] $sy1]
    set bottom_pad [lay::area m1 $window]
    set gates_top {}
    set gates_bottom {}
    for {set i 0} {$i < $nf} {incr i} {
        set dx [expr {$i * $pitch}]
        if {$top_pad ne {}} {
            lassign $top_pad x1 y1 x2 y2
            lappend gates_top [lay::rect [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        }
        if {$bottom_pad ne {}} {
            lassign $bottom_pad x1 y1 x2 y2
            lappend gates_bottom [lay::rect [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        }
    }
    set diffusion [lay::must pdiff,ndiff $bbox diffusion]
    return [dict create pitch $pitch strips $strips gates_top $gates_top \
        gates_bottom $gates_bottom diffusion $diffusion]
}

# Find the plates of a placed MiM cap
# The top plate is the metal4 over the cap; the bottom plate comes up to
# metal4 in a strip on the right.
proc lay::cap_terminals {bbox} {
    lassign [lay::must mimcap $bbox "cap body"] mx1 my1 mx2 my2
    lassign $bbox bx1 by1 bx2 by2
    set top [lay::must m4 [list $mx1 $my1 $mx2 $my2] "top plate"]
    set bottom [lay::must m4 [list [expr {$mx2 + 0.1}] $by1 $bx2 $by2] "bottom plate"]
    return [dict create body [list $mx1 $my1 $mx2 $my2] top $top bottom $bottom]
}

# Find the metal1 ends of a placed poly resistor
proc lay::res_terminals {bbox} {
    lassign $bbox bx1 by1 bx2 by2
    set ym [expr {($by1 + $by2) / 2.0}]
    set upper [lay::must m1 [list $bx1 $ym $bx2 $by2] "upper end"]
    set lower [lay::must m1 [list $bx1 $by1 $bx2 $ym] "lower end"]
    return [dict create ends [list $lower $upper]]
}

# Paint a rectangle
proc lay::wire {layer rect} {
    lay::set_box $rect
    paint $layer
}

# Paint a Manhattan path of given width through points
proc lay::path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        lay::wire $layer [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    }
}

# Stack vias between two layers over a rectangle
# The rectangle is grown to each via's minimum size around its centre.
proc lay::via {from to rect} {
    set order {li m1 m2 m3 m4}
    set draw {li mcon_draw m1 via1_draw m2 via2_draw m3 via3_draw}
    set least {li 0.17 m1 0.26 m2 0.28 m3 0.32}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    if {$i < 0 || $j < 0 || $i == $j} {error "lay: no via from $from to $to"}
    if {$i > $j} {lassign [list $i $j] j i}
    lassign $rect x1 y1 x2 y2
    for {set k $i} {$k < $j} {incr k} {
        set layer [lindex $order $k]
        set size [dict get $least $layer]
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set hw [expr {max($x2 - $x1, $size) / 2.0}]
        set hh [expr {max($y2 - $y1, $size) / 2.0}]
        lay::set_box [list [expr {$cx - $hw}] [expr {$cy - $hh}] [expr {$cx + $hw}] [expr {$cy + $hh}]]
        units internal
        sky130::[dict get $draw $layer]
        units microns
    }
}

# Paint a vertical strap of some width centred on x
proc lay::strap {layer x width y1 y2} {
    set half [expr {$width / 2.0}]
    lay::wire $layer [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
}

# Stack vias where a vertical strap centred on x crosses a horizontal wire
# The wire is a rectangle or just its y1 and y2.
proc lay::tap {from to x width rect} {
    if {[llength $rect] == 2} {
        lassign $rect y1 y2
    } else {
        lassign $rect - y1 - y2
    }
    set half [expr {$width / 2.0}]
    lay::via $from $to [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
}

# Label a port on metal in the top cell
proc lay::port {name layer rect index {use signal}} {
    lay::wire $layer $rect
    label $name c $layer
    select area label
    magic::port make $index
    magic::port use $use
    magic::port class inout
    select clear
}

# Tie dummy gates to their outer strips with metal1 hooks
# hooks holds finger, strip and side (-1 left, 1 right) for each dummy.
proc lay::dummy_hooks {pads strips hooks} {
    foreach {finger strip side} $hooks {
        lassign [lindex $pads $finger] px1 py1 px2 py2
        lassign [lindex $strips $strip] sx1 sy1 sx2 sy2
        if {$side < 0} {
            set hx1 [expr {$sx1 - 0.3}]
            set hx2 $sx1
            lay::wire m1 [list $hx1 $py1 $px2 $py2]
        } else {
            set hx1 $sx2
            set hx2 [expr {$sx2 + 0.3}]
            lay::wire m1 [list $px1 $py1 $hx2 $py2]
        }
        lay::wire m1 [list $hx1 [expr {($sy1 + $sy2) / 2.0}] $hx2 $py2]
    }
}

# Share a row's diffusion band among slots metal2 bars
# Returns the band's bottom, the gap, the step between bars, the strips' x
# extent and the row's bounding box widened to them.
proc lay::bar_slots {mos strips slots bar w} {
    lassign [lindex $strips 0] - sy1 - sy2
    set gap 0.3
    set room [expr {$sy2 - $sy1 - 2 * $gap}]
    if {$room < $slots * $bar + ($slots - 1) * $gap} {
        error "lay: w = $w is too narrow for $slots bars of $bar um"
    }
    set step [expr {($room - $bar) / max($slots - 1, 1)}]
    set xs1 [lindex $strips 0 0]
    set xs2 [lindex $strips end 2]
    lassign [dict get $mos bbox] bx1 by1 bx2 by2
    set bx1 [expr {min($bx1, $xs1 - 0.3)}]
    set bx2 [expr {max($bx2, $xs2 + 0.3)}]
    return [list $sy1 $gap $step $xs1 $xs2 $bx1 $by1 $bx2 $by2]
}

# Paint a metal2 gate bar over the pads first..last of a gate row
# The bar grows away from the diffusion from the pads' centre line, so that
# it clears the strip bars.
proc lay::gate_bar {row first last side bar} {
    lassign [lindex $row $first] - py1 - py2
    set cy [expr {($py1 + $py2) / 2.0}]
    set height [expr {max($bar, 0.36)}]
    if {$side eq "top"} {
        set gy1 [expr {$cy - 0.18}]
        set gy2 [expr {$gy1 + $height}]
    } else {
        set gy2 [expr {$cy + 0.18}]
        set gy1 [expr {$gy2 - $height}]
    }
    set rect [lay::rect [lindex $row $first 0] $gy1 [lindex $row $last 2] $gy2]
    lay::wire m2 $rect
    return $rect
}

# Draw a MOS row with a dummy finger at each end
# pattern gives the device ("a" or "b") of each pair of fingers around a
# drain strip, for example {a b b a}. Every other strip is the common
# source. Device a takes its gates from the top pads and b from the bottom
# ones, each on a metal2 bar. The dummy gates are tied to the outer strips
# on metal1, and every source strip, the outer ones included, goes to one
# metal2 bar. Returns the bars, the bbox and the diffusion. The pitch must
# leave room for a via1 on every strip, which holds for l of 0.35 um and up.
proc lay::mos_row {name device x y w l pattern {bar 0.5} args} {
    set nf [expr {2 * [llength $pattern] + 2}]
    set mos [lay::device $name $device $x $y w $w l $l nf $nf guard 0 \
        topc 1 botc 1 {*}$args]
    set pitch [dict get $mos pitch]
    set strips [dict get $mos strips]
    set pads [dict get $mos gates_top]
    set names [lsort -unique $pattern]
    foreach device_name $names {
        if {$device_name ni {a b}} {error "lay: pattern may hold only a and b"}
    }

    # tie each dummy gate to its outer strip
    lay::dummy_hooks $pads $strips [list 0 0 -1 [expr {$nf - 1}] $nf 1]

    # share the diffusion band among the metal2 bars
    lassign [lay::bar_slots $mos $strips [expr {1 + [llength $names]}] $bar $w] \
        sy1 gap step xs1 xs2 bx1 by1 bx2 by2
    set result [dict create cell [dict get $mos cell] \
        diffusion [dict get $mos diffusion] pitch $pitch fingers [expr {$nf - 2}]]

    # common source on every odd strip and both outer strips
    set low [expr {$sy1 + $gap}]
    set source [lay::rect $xs1 $low $xs2 [expr {$low + $bar}]]
    lay::wire m2 $source
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2 == 1 || $j == 0 || $j == $nf} {
            lay::strip_via [lindex $strips $j] $source
        }
    }
    dict set result source $source

    # drains, one bar per device
    set slot 1
    foreach device_name $names {
        set low [expr {$sy1 + $gap + $slot * $step}]
        set drain [lay::rect $xs1 $low $xs2 [expr {$low + $bar}]]
        lay::wire m2 $drain
        for {set k 0} {$k < [llength $pattern]} {incr k} {
            if {[lindex $pattern $k] eq $device_name} {
                lay::strip_via [lindex $strips [expr {2 * $k + 2}]] $drain
            }
        }
        dict set result drain_$device_name $drain
        incr slot
    }

    # gates, a from the top pads and b from the bottom ones
    foreach device_name $names side {top bottom} {
        if {$device_name eq ""} break
        set row [dict get $mos gates_$side]
        if {$row eq {}} {error "lay: $device needs gate contacts on the $side"}
        set gate [lay::gate_bar $row 1 [expr {$nf - 2}] $side $bar]
        lassign $gate - gy1 - gy2
        lassign [lindex $row 1] - py1 - py2
        set cy [expr {($py1 + $py2) / 2.0}]
        for {set f 1} {$f < $nf - 1} {incr f} {
            if {[lindex $pattern [expr {($f - 1) / 2}]] eq $device_name} {
                lassign [lindex $row $f] px1 - px2 -
                set px [expr {($px1 + $px2) / 2.0}]
                lay::via m1 m2 [list [expr {$px - 0.13}] [expr {$cy - 0.13}] [expr {$px + 0.13}] [expr {$cy + 0.13}]]
            }
        }
        dict set result gate_$device_name $gate
        set by1 [expr {min($by1, $gy1)}]
        set by2 [expr {max($by2, $gy2)}]
    }
    dict set result bbox [lay::rect $bx1 $by1 $bx2 $by2]
    return $result
}

# Draw a MOS row from the nets of its strips
# nets names the net of every strip between the inner fingers and gates
# the gate net of every inner finger, so nets is one longer. A dummy finger
# is added at each end, on the net of the strip next to it, with its gate
# tied to the outer strip. Each strip net gets a metal2 bar across the
# diffusion, in the order of nets. The first gate net is collected on a
# metal2 bar over the top pads and a second over the bottom ones. Returns
# the bars and gates as dicts by net, the strips, the bbox and the
# diffusion. Two options go before the kit's parameters: dummies 0 leaves
# out the dummy fingers, and sides {bottom} puts the first gate net under.
proc lay::mos_strips {name device x y w l nets gates {bar 0.5} args} {
    set dummies 1
    set sides {top bottom}
    foreach key {dummies sides} {
        if {[dict exists $args $key]} {
            set $key [dict get $args $key]
            dict unset args $key
        }
    }
    set inner [llength $gates]
    if {[llength $nets] != $inner + 1} {
        error "lay: $name has [llength $nets] strip nets for $inner fingers"
    }
    set gate_nets {}
    foreach g $gates {if {$g ni $gate_nets} {lappend gate_nets $g}}
    if {[llength $gate_nets] > 2} {error "lay: $name has more than two gate nets"}
    set strip_nets {}
    foreach n $nets {if {$n ni $strip_nets} {lappend strip_nets $n}}
    if {$dummies} {
        set all [list [lindex $nets 0] {*}$nets [lindex $nets end]]
        set all_gates [list {} {*}$gates {}]
        set hooks [list 0 0 -1 [expr {$inner + 1}] [expr {$inner + 2}] 1]
    } else {
        set all $nets
        set all_gates $gates
        set hooks {}
    }

    set nf [llength $all_gates]
    set mos [lay::device $name $device $x $y w $w l $l nf $nf guard 0 \
        topc 1 botc 1 {*}$args]
    set pitch [dict get $mos pitch]
    set strips [dict get $mos strips]
    set pads [dict get $mos gates_top]

    # tie each dummy gate to its outer strip
    lay::dummy_hooks $pads $strips $hooks

    # share the diffusion band among the strip bars
    lassign [lay::bar_slots $mos $strips [llength $strip_nets] $bar $w] \
        sy1 gap step xs1 xs2 bx1 by1 bx2 by2

    # one bar per strip net, with a via on each of its strips
    set bars [dict create]
    set slot 0
    foreach net $strip_nets {
        set low [expr {$sy1 + $gap + $slot * $step}]
        set rect [lay::rect $xs1 $low $xs2 [expr {$low + $bar}]]
        lay::wire m2 $rect
        for {set j 0} {$j <= $nf} {incr j} {
            if {[lindex $all $j] eq $net} {lay::strip_via [lindex $strips $j] $rect}
        }
        dict set bars $net $rect
        incr slot
    }

    # gate bars, the first net over the top pads and the second under
    set gate_bars [dict create]
    set first [expr {$dummies ? 1 : 0}]
    set last [expr {$dummies ? $nf - 2 : $nf - 1}]
    foreach net $gate_nets side $sides {
        if {$net eq ""} break
        set row [dict get $mos gates_$side]
        if {$row eq {}} {error "lay: $device needs gate contacts on the $side"}
        set rect [lay::gate_bar $row $first $last $side $bar]
        lassign $rect - gy1 - gy2
        lassign [lindex $row $first] - py1 - py2
        set cy [expr {($py1 + $py2) / 2.0}]
        for {set f $first} {$f <= $last} {incr f} {
            if {[lindex $all_gates $f] eq $net} {
                lassign [lindex $row $f] px1 - px2 -
                set px [expr {($px1 + $px2) / 2.0}]
                lay::via m1 m2 [list [expr {$px - 0.13}] [expr {$cy - 0.13}] [expr {$px + 0.13}] [expr {$cy + 0.13}]]
            }
        }
        dict set gate_bars $net $rect
        set by1 [expr {min($by1, $gy1)}]
        set by2 [expr {max($by2, $gy2)}]
    }
    return [dict create cell [dict get $mos cell] bbox [lay::rect $bx1 $by1 $bx2 $by2] \
        diffusion [dict get $mos diffusion] pitch $pitch fingers $inner \
        strips $strips bars $bars gates $gate_bars]
}

# Draw a row of poly resistors in one subcell
# The kit places the units side by side, 0.48 um apart. Returns each
# unit's two metal1 ends, lower first, and the bbox.
proc lay::res_row {name device x y l count args} {
    set res [lay::device $name $device $x $y l $l nx $count guard 0 {*}$args]
    lassign [dict get $res bbox] bx1 by1 bx2 by2
    lassign [dict get $res ends] lower upper
    set space 0.48
    set unit [expr {($bx2 - $bx1 - ($count - 1) * $space) / $count}]
    set pitch [expr {$unit + $space}]
    set ends {}
    for {set i 0} {$i < $count} {incr i} {
        set dx [expr {$i * $pitch}]
        set pair {}
        foreach end [list $lower $upper] {
            lassign $end ex1 ey1 - ey2
            set x1 [expr {$ex1 + $dx}]
            set x2 [expr {$x1 + $unit - 2 * ($ex1 - $bx1)}]
            lappend pair [lay::must m1 [list $x1 $ey1 $x2 $ey2] "end of unit $i"]
        }
        lappend ends $pair
    }
    return [dict create cell [dict get $res cell] bbox [dict get $res bbox] \
        pitch [lay::round $pitch] ends $ends]
}

# Find the units of a MiM cap array
# Returns each unit's body, top plate and bottom plate margin below it,
# column by column from the lower left.
proc lay::cap_units {cap nx ny} {
    lassign [dict get $cap body] mx1 my1 mx2 my2
    set w [dict get $cap params w]
    set l [dict get $cap params l]
    set dx [expr {$nx > 1 ? ($mx2 - $mx1 - $w) / ($nx - 1) : 0}]
    set dy [expr {$ny > 1 ? ($my2 - $my1 - $l) / ($ny - 1) : 0}]
    set units {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x1 [expr {$mx1 + $i * $dx}]
            set y1 [expr {$my1 + $j * $dy}]
            set body [lay::must mimcap [list $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $l}]] "cap unit $i $j"]
            set plate [lay::must m4 $body "top plate $i $j"]
            lassign $body x1 y1 x2 y2
            set margin [lay::must m3 [list $x1 [expr {$y1 - 0.2}] $x2 $y1] "bottom plate $i $j"]
            lappend units [dict create body $body top $plate margin $margin]
        }
    }
    return $units
}

# Land a metal1 to metal2 via where a strip crosses a bar
proc lay::strip_via {strip bar} {
    lassign $strip sx1 - sx2 -
    lassign $bar - by1 - by2
    set cx [expr {($sx1 + $sx2) / 2.0}]
    lay::via m1 m2 [list [expr {$cx - 0.13}] [expr {$by1 + 0.05}] [expr {$cx + 0.13}] [expr {$by2 - 0.05}]]
}

# Draw a guard ring in its own subcell around a rectangle
# kind n is an n-tap ring in nwell (for PMOS), p a p-tap ring (for NMOS).
# The ring has li all round and metal1 on each side, and the net's label
# goes on its metal1 in the top cell. gap is the clearance from the
# rectangle to the ring's inner edge. rect may also be a list of
# rectangles: each gets its own ring in the one subcell, and rings whose
# sides fall on one line share that side. The sides returned are those of
# the rings' hull, and rings holds each ring's own.
proc lay::ring {name kind net rect {gap 0.4}} {
    variable top
    set cell ${top}_$name
    switch $kind {
        n {set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}}
        p {set types {plus_diff_type psd plus_contact_type psc sub_type psub}}
        default {error "lay: ring kind must be n or p"}
    }
    if {[llength [lindex $rect 0]] == 1} {set rect [list $rect]}

    # centre lines of every ring, and their hull
    set lines {}
    foreach one $rect {
        lassign $one x1 y1 x2 y2
        set grow [expr {$gap + 0.085}]
        lappend lines [lay::rect [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    }
    lassign [lindex $lines 0] hx1 hy1 hx2 hy2
    foreach line $lines {
        lassign $line x1 y1 x2 y2
        set hx1 [expr {min($hx1, $x1)}]
        set hy1 [expr {min($hy1, $y1)}]
        set hx2 [expr {max($hx2, $x2)}]
        set hy2 [expr {max($hy2, $y2)}]
    }
    set cx [lay::round [expr {($hx1 + $hx2) / 2.0}]]
    set cy [lay::round [expr {($hy1 + $hy2) / 2.0}]]

    # draw each ring about the hull's centre
    cellname create $cell
    load $cell
    units internal
    tech unlock *
    foreach line $lines {
        lassign $line x1 y1 x2 y2
        set gw [lay::round [expr {$x2 - $x1}]]
        set gh [lay::round [expr {$y2 - $y1}]]

        # shorten the side vias so that they clear the corners
        set side [expr {floor(100.0 * ($gh - 0.8) / ($gh - 0.17))}]
        set params [dict merge $sky130::ruleset $types [list full_metal 1 \
            viagb 100 viagt 100 viagl $side viagr $side]]
        units microns
        lay::set_box [list [expr {($x1 + $x2) / 2.0 - $cx}] [expr {($y1 + $y2) / 2.0 - $cy}] \
            [expr {($x1 + $x2) / 2.0 - $cx}] [expr {($y1 + $y2) / 2.0 - $cy}]]
        units internal
        sky130::guard_ring $gw $gh $params
    }
    tech revert
    # kept in the .mag only, because GDS drops cell properties
    property ring $kind

    load $top
    units microns
    box values 0 0 0 0
    getcell $cell child 0 0 parent $cx $cy
    expand
    set bbox [box values]
    select clear

    # label the net on the first ring's left metal1
    lassign [lindex $lines 0] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set left [lay::must m1 [list [expr {$x1 - 0.2}] $ym [expr {$x1 + 0.2}] [expr {$ym + 0.1}]] "ring metal"]
    lay::wire m1 $left
    label $net c m1

    set rings {}
    foreach line $lines {lappend rings [lay::ring_sides $line]}
    set result [lay::ring_sides [list $hx1 $hy1 $hx2 $hy2]]
    puts "lay: $kind ring $cell on $net at $bbox"
    return [dict merge $result [dict create cell $cell bbox $bbox rings $rings]]
}

# Give the centre lines of a ring's four sides, as wide as the contacts
proc lay::ring_sides {line} {
    lassign $line x1 y1 x2 y2
    return [dict create \
        top [lay::rect $x1 [expr {$y2 - 0.085}] $x2 [expr {$y2 + 0.085}]] \
        bottom [lay::rect $x1 [expr {$y1 - 0.085}] $x2 [expr {$y1 + 0.085}]] \
        left [lay::rect [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2] \
        right [lay::rect [expr {$x2 - 0.085}] $y1 [expr {$x2 + 0.085}] $y2]]
}

# Write the top cell's GDS
proc lay::write {} {
    variable top
    variable gds_dir
    file mkdir $gds_dir
    load $top
    select top cell
    set path [file join $gds_dir $top.gds]
    gds write $path
    puts "lay: wrote $path"
    return $path
}

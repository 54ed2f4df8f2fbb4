# Charge-sensitive preamplifier layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Read the csa sizes from a dict literal, as data
proc read_sizes {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "layout: cannot read the sizes file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set data [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {[catch {dict get $data csa sizes} sizes] || [catch {dict size $sizes}]} {
        error "layout: $path holds no dict under csa sizes"
    }
    return $sizes
}

# Sizes that the layout draws as they are, with what each one is
set fixed_sizes {
    input_device            pfet_01v8_lvt {the input device that the layout draws}
    input_w_um              20   {the finger width of the input rows}
    sink_fingers            64   {the mirror ratio that the layout draws}
    sink_w_um               4    {the finger width of the sink and its references}
    sink_l_um               1    {the finger length of the sink and its references}
    sink_res_units          8    {the units of the degeneration and of each reference string}
    cascode_fingers         8    {the finger count of the cascode row}
    cascode_w_um            10   {the finger width of the cascode}
    cascode_l_um            0.5  {the finger length of the cascode}
    load_w_um               30   {the load unit, drawn as two fingers of 15 um}
    load_l_um               4    {the finger length of the load rows}
    load_reference_fingers  4    {the units of each load reference in the rows}
    cf_w_um                 30   {the side of the MiM unit}
    cf_l_um                 30   {the side of the MiM unit}
}

# Sizes that the floorplan follows: least, most, step and their wording
set ranged_sizes {
    input_fingers  {60 160 2 {an even number from 60 to 160}}
    input_l_um     {0.5 1.0 0.01 {from 0.5 to 1.0 um in steps of 0.01 um}}
    sink_res_l_um  {6 20 0.01 {from 6 to 20 um in steps of 0.01 um}}
    cf_units       {9 24 1 {a whole number from 9 to 24}}
    load_fingers   {12 30 2 {an even number from 12 to 30}}
}

# Stop on a size that the layout can't draw
proc check_sizes {sizes path} {
    set known [list ibias_ua {*}[dict keys $::ranged_sizes]]
    foreach {key want what} $::fixed_sizes {lappend known $key}
    foreach key [dict keys $sizes] {
        if {$key ni $known} {
            error "layout: $path gives $key, which the layout does not draw"
        }
    }
    foreach {key want what} $::fixed_sizes {
        if {![dict exists $sizes $key]} {error "layout: $path gives no $key"}
        set value [dict get $sizes $key]
        if {[string is double -strict $want] && [string is double -strict $value]} {
            set same [expr {$value == $want}]
        } else {
            set same [expr {$value eq $want}]
        }
        if {!$same} {
            error "layout: $key must be $want, $what; the file gives $value"
        }
    }
    dict for {key range} $::ranged_sizes {
        lassign $range least most step wording
        if {![dict exists $sizes $key]} {error "layout: $path gives no $key"}
        set value [dict get $sizes $key]
        if {![string is double -strict $value] || !($value >= $least && $value <= $most)
                || abs(double($value) / $step - round(double($value) / $step)) > 1e-6} {
            error "layout: $key must be $wording; the file gives $value"
        }
    }

    # Take any bias current, because nothing drawn depends on it
    if {![dict exists $sizes ibias_ua]} {error "layout: $path gives no ibias_ua"}
    set value [dict get $sizes ibias_ua]
    if {![string is double -strict $value] || !($value > 0)} {
        error "layout: ibias_ua must be a positive number; the file gives $value"
    }
}

# Read the sizes from CSA_SIZES, or else from the repository's sizing file
set root [file dirname [file dirname [file normalize [info script]]]]
set sizes_path [file join $root sizing channel.tcl]
if {[info exists env(CSA_SIZES)] && $env(CSA_SIZES) ne ""} {
    set sizes_path $env(CSA_SIZES)
}
set sizes [read_sizes $sizes_path]
check_sizes $sizes $sizes_path
set input_fingers [expr {round([dict get $sizes input_fingers])}]
set input_l_um [dict get $sizes input_l_um]
set sink_res_l_um [dict get $sizes sink_res_l_um]
set cf_units [expr {round([dict get $sizes cf_units])}]
set load_fingers [expr {round([dict get $sizes load_fingers])}]
puts "layout: sizes from $sizes_path"
puts "layout: input $input_fingers fingers of 20/$input_l_um, sink resistor units of $sink_res_l_um um,\
    load $load_fingers units of 30/4, Cf $cf_units units"

lay::start csa

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set res_sink sky130_fd_pr__res_high_po_1p41
set res_filter sky130_fd_pr__res_xhigh_po_0p35

# Find half the width of a MOS row of n fingers
proc half_row {fingers pitch} {
    return [expr {($fingers * $pitch + 0.83) / 2.0}]
}

# Alternate two nets over the strips of n fingers
proc alternate {fingers first second} {
    set nets {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# Give the strip and gate nets of finger pairs round a common source
proc pairs {pattern source drains gates} {
    set nets {}
    set fingers {}
    foreach device $pattern {
        lappend nets $source [dict get $drains $device]
        lappend fingers [dict get $gates $device] [dict get $gates $device]
    }
    lappend nets $source
    return [list $nets $fingers]
}

# Pick the lower or upper end of a resistor unit
proc low {ends i} {lindex $ends $i 0}
proc high {ends i} {lindex $ends $i 1}

# Join two metal1 resistor ends side by side
proc bridge {left right} {
    lassign $left x1 y1 - y2
    lassign $right - - x2 -
    lay::wire m1 [list $x1 $y1 $x2 $y2]
}

# Join units into a series string, lower ends first
proc chain {ends units} {
    set side 0
    foreach i [lrange $units 0 end-1] j [lrange $units 1 end] {
        bridge [lindex $ends [expr {min($i, $j)}] $side] [lindex $ends [expr {max($i, $j)}] $side]
        set side [expr {1 - $side}]
    }
}

# Run a metal1 stub from a resistor end up or down to a level
proc stub {end level {width 0.5}} {
    lassign $end x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set half [expr {$width / 2.0}]
    lay::wire m1 [list [expr {$cx - $half}] [expr {min($y1, $level)}] [expr {$cx + $half}] [expr {max($y2, $level)}]]
    return $cx
}

# Bring a resistor end up to metal3
proc lift {end} {
    lassign $end x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    lay::via m1 m3 [list [expr {$cx - 0.14}] [expr {$y2 - 0.8}] [expr {$cx + 0.14}] [expr {$y2 - 0.1}]]
    return $cx
}

proc mid_y {rect} {
    lassign $rect - y1 - y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Find the x extent that some rectangles share
proc span {rects} {
    set lo -Inf
    set hi Inf
    foreach rect $rects {
        lassign $rect x1 - x2 -
        set lo [expr {max($lo, $x1)}]
        set hi [expr {min($hi, $x2)}]
    }
    return [list $lo $hi]
}

# Tell whether any metal3 lies in a window
# lay::area can't serve here, because an empty selection has a bbox of one
# grid step at the origin in microns.
proc metal3_in {window} {
    lay::set_box $window
    select clear
    select area m3
    set found [lindex [what -list] 0]
    select clear
    return [expr {[llength $found] > 0}]
}

# Find the x nearest a wish where a metal3 strap clears all metal3 drawn
# The strap stays within lo and hi; the result is empty if there is no room.
proc free_x {x width y1 y2 lo hi} {
    # keep 0.3 um of metal3 space, and 0.1 um more for the via pads
    set half [expr {$width / 2.0}]
    set reach [expr {$half + 0.4}]
    for {set k 0} {$k <= 1200} {incr k} {
        set try [expr {$x + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.05}]
        if {$try - $half < $lo || $try + $half > $hi} continue
        set window [list [expr {$try - $reach}] [expr {$y1 - 0.4}] [expr {$try + $reach}] [expr {$y2 + 0.4}]]
        if {![metal3_in $window]} {return $try}
    }
    return {}
}

# Find room for a metal3 strap or stop
proc place_x {what x width y1 y2 lo hi} {
    set found [free_x $x $width $y1 $y2 $lo $hi]
    if {$found eq {}} {
        error "layout: no room for the $what strap near x = $x between $lo and $hi"
    }
    return $found
}

# Set the floorplan levels
# The resistor row sets the sink's height, and the highest ring of the n
# band sets the tracks, above which the p band and the feedback cap follow.
set vss_strap {0.0 5.0}
set vss_via {0.5 4.5}
set band_n 8.0
set res_y [expr {$band_n + ($sink_res_l_um + 4.16) / 2.0}]
set res_top [expr {$band_n + $sink_res_l_um + 4.16}]
set chan_low [list [expr {$res_top + 1.65}] [expr {$res_top + 2.25}]]
set chan_vss [list [expr {$res_top + 3.05}] [expr {$res_top + 4.05}]]
set chan_src [list [expr {$res_top + 4.85}] [expr {$res_top + 6.45}]]
set sink_y [expr {[lindex $chan_src 1] + 4.6}]

# Lift the tracks clear of the caps' ring and the sink's ring
set track_y [expr {max($band_n + 44.8, $sink_y + 3.85) + 3.2}]
set band_p [expr {$track_y + 13.0}]
set vdd_strap [list [expr {$band_p + 47.0}] [expr {$band_p + 51.0}]]
set out_bar [list [expr {$band_p + 52.0}] [expr {$band_p + 54.0}]]
set in_bar [list [expr {$band_p + 55.0}] [expr {$band_p + 56.5}]]
set cf_bottom [expr {$band_p + 57.3}]

# Lay out the channel between the bands
# Bias nets run on metal2 tracks and fold on metal4. Metal3 runs only
# vertically across the whole cell, so risers cross the tracks freely.
set track [dict create]
foreach net {ibias vbnf vbp vbpf vcn vcnf rst_csa} {
    dict set track $net [list $track_y [expr {$track_y + 0.8}]]
    set track_y [expr {$track_y + 1.6}]
}
set fold_line [list [expr {[lindex [dict get $track ibias] 0] + 1.0}] [expr {[lindex [dict get $track ibias] 0] + 4.0}]]
set track_x [dict create]

# Bring a riser from below up to its track
proc rise {net x y1 {width 0.6}} {
    lassign [dict get $::track $net] t1 t2
    lay::strap m3 $x $width $y1 $t2
    lay::tap m2 m3 $x $width [list $t1 $t2]
    dict lappend ::track_x $net $x
}

# Bring a strap from above down to its track
proc fall {net x y2 {width 0.6}} {
    lassign [dict get $::track $net] t1 t2
    lay::strap m3 $x $width $t1 $y2
    lay::tap m2 m3 $x $width [list $t1 $t2]
    dict lappend ::track_x $net $x
}

# Drop a row's bias net to its track, clear of the straps drawn before
proc drop {net x y2 rects} {
    lassign [span $rects] lo hi
    set x [place_x $net $x 0.6 [lindex [dict get $::track $net] 0] $y2 $lo $hi]
    taps $x 0.6 {*}$rects
    fall $net $x $y2
    return $x
}

# Stack vias from metal2 bars to a metal3 strap crossing them
proc taps {x width args} {
    foreach bar $args {lay::tap m2 m3 $x $width $bar}
}

# Draw the folding sink row
# The sink and its two references share one row of 4/1 units with the
# references in the middle. Each reference is an island of its own,
# because its source and drain differ from the sink's.

set island_gap 1.5
set sink_half [half_row 34 1.29]
set ref_half [half_row 3 1.29]
set sink_x1 4.0
set x_sink_l [expr {$sink_x1 + $sink_half}]
set x_ref_b [expr {$x_sink_l + $sink_half + $island_gap + $ref_half}]
set x_ref_p [expr {$x_ref_b + 2 * $ref_half + $island_gap}]
set x_sink_r [expr {$x_ref_p + $ref_half + $island_gap + $sink_half}]
set sink_nets [alternate 32 src fold]
set sink_l [lay::mos_strips xmns_left $nfet $x_sink_l $sink_y 4 1 $sink_nets [lrepeat 32 vbnf] 0.8]
set ref_b [lay::mos_strips xmnb $nfet $x_ref_b $sink_y 4 1 {rb_0 ibias} {ibias} 0.8 sides bottom]
set ref_p [lay::mos_strips xmnp $nfet $x_ref_p $sink_y 4 1 {rp_0 vbp} {ibias} 0.8 sides bottom]
set sink_r [lay::mos_strips xmns_right $nfet $x_sink_r $sink_y 4 1 $sink_nets [lrepeat 32 vbnf] 0.8]
lassign [dict get $sink_r bbox] - - sink_x2 sink_y2
set x_sink [expr {($sink_x1 + $sink_x2) / 2.0}]

# Join the sink gates over the references, and the reference gates
lassign [dict get $sink_l gates vbnf] gx1 gy1 - gy2
lassign [dict get $sink_r gates vbnf] - - gx2 -
lay::wire m2 [list $gx1 $gy1 $gx2 $gy2]
set sink_gate [list $gx1 $gy1 $gx2 $gy2]
lassign [dict get $ref_b gates ibias] gx1 gy1 - gy2
lassign [dict get $ref_p gates ibias] - - gx2 -
lay::wire m2 [list $gx1 $gy1 $gx2 $gy2]

# Size the rows of the p band
# The input rows sit over the sink's left half, or further right once
# their ring would come within 2 um of the left edge. The reset switch
# and the load rows follow them.
set in_row_fingers [expr {$input_fingers / 2}]
set in_half [half_row [expr {$in_row_fingers + 2}] [expr {$input_l_um + 0.29}]]
set x_in [expr {max($x_sink_l, $in_half + 2.79)}]
set load_row_units [expr {$load_fingers / 2}]
set load_half [half_row [expr {2 * $load_row_units + 10}] 4.29]
set load_x1_planned [expr {$x_in + $in_half + 15.4}]

# Place the cascode now, because rc_0 runs to it
# It sits under the load rows, clear of the reset switch, so that its out
# strap can rise straight through them.
set cascode_x1 [expr {max($sink_x2 + 4.0, $load_x1_planned + 4.0)}]
set cascode_half [half_row 10 0.79]
set x_cascode [expr {$cascode_x1 + $cascode_half}]
set x_diode [expr {$cascode_x1 + 2 * $cascode_half + 3.0}]
set y_diode [expr {$band_n + 3.0}]

# Draw the high-po units below the sink
# From the left they are a dummy, 4 of rs, 8 each of rb, rp and rc, 4 of
# rs and a dummy, with a channel of metal2 tracks above them.
set units [lay::res_row res_sink $res_sink $x_sink $res_y $sink_res_l_um 34]
set ends [dict get $units ends]

# Tie the rs upper ends to src, and their lower ends to vss with the dummies
foreach {first last} {1 4 29 32} {
    for {set i $first} {$i < $last} {incr i} {
        bridge [high $ends $i] [high $ends [expr {$i + 1}]]
    }
}
foreach {first last} {0 4 29 33} {
    for {set i $first} {$i < $last} {incr i} {
        bridge [low $ends $i] [low $ends [expr {$i + 1}]]
    }
}
lassign [high $ends 1] sx1 - - -
lassign [high $ends 32] - - sx2 -
lay::wire m2 [list $sx1 [lindex $chan_src 0] $sx2 [lindex $chan_src 1]]
foreach i {1 4 29 32} {
    set x [stub [high $ends $i] [lindex $chan_src 1]]
    lay::tap m1 m2 $x 0.5 $chan_src
}

# Join the series strings from their starts to their vss ends
chain $ends {12 11 10 9 8 7 6 5}
chain $ends {20 19 18 17 16 15 14 13}
chain $ends {28 27 26 25 24 23 22 21}

# Tie the string ends and the dummies to the vss track
lay::wire m2 [list [expr {$sink_x1 - 1.0}] [lindex $chan_vss 0] [expr {$sink_x2 + 1.0}] [lindex $chan_vss 1]]
foreach i {0 5 13 21 33} {
    set x [stub [high $ends $i] [lindex $chan_vss 1]]
    lay::tap m1 m2 $x 0.5 $chan_vss
}

# Run the string starts along the low track
proc start {ends unit x_to} {
    set x [stub [high $ends $unit] [lindex $::chan_low 1]]
    lay::tap m1 m2 $x 0.5 $::chan_low
    lay::wire m2 [list [expr {min($x, $x_to) - 0.3}] [lindex $::chan_low 0] \
        [expr {max($x, $x_to) + 0.3}] [lindex $::chan_low 1]]
}
set x_rb [expr {$x_ref_b - 1.2}]
set x_rp [expr {$x_ref_p + 1.2}]
set x_rc [expr {$x_diode - 1.3}]
start $ends 12 $x_rb
start $ends 20 $x_rp
start $ends 28 $x_rc

# Bring rb_0 and rp_0 down from the references
foreach {row net x} [list $ref_b rb_0 $x_rb $ref_p rp_0 $x_rp] {
    set bar [dict get $row bars $net]
    lay::strap m3 $x 0.6 [lindex $chan_low 0] [lindex $bar 3]
    taps $x 0.6 $bar $chan_low
}

# Strap src down from both halves
set src_bar [dict get $sink_l bars src]
foreach x [list [expr {$x_sink_l - 20}] [expr {$x_sink_l - 8}] [expr {$x_sink_l + 8}] [expr {$x_sink_l + 20}] \
            [expr {$x_sink_r - 20}] [expr {$x_sink_r - 8}] [expr {$x_sink_r + 8}] [expr {$x_sink_r + 20}]] {
    lay::strap m3 $x 1.0 [lindex $chan_src 0] [lindex $src_bar 3]
    taps $x 1.0 $src_bar $chan_src
}

# Bring ibias and vbp up from the references
set x_ibias [expr {$x_ref_b + 1.2}]
lay::strap m3 $x_ibias 0.6 [lindex [dict get $ref_b gates ibias] 1] [lindex $sink_gate 1]
taps $x_ibias 0.6 [dict get $ref_b gates ibias] [dict get $ref_b bars ibias]
rise ibias $x_ibias [lindex $sink_gate 1]
set x_vbp [expr {$x_ref_p - 1.2}]
taps $x_vbp 0.6 [dict get $ref_p bars vbp]
rise vbp $x_vbp [lindex [dict get $ref_p bars vbp] 1]

# Bring vbnf up from the sink gates
set x_vbnf [expr {$x_sink_r + 7}]
taps $x_vbnf 0.6 $sink_gate
rise vbnf $x_vbnf [lindex $sink_gate 1]

# Bring fold up from the right half
# The left half takes fold from the input rows' straps, drawn with them.
set fold_bar [dict get $sink_l bars fold]
foreach x [list [expr {$x_sink_r - 14}] $x_sink_r [expr {$x_sink_r + 14}]] {
    lay::strap m3 $x 1.0 [lindex $fold_bar 1] [lindex $fold_line 1]
    taps $x 1.0 $fold_bar
    lay::tap m3 m4 $x 1.0 $fold_line
}

# Ring the sink and its resistors on vss
set sink_ring [lay::ring guard_sink p vss [list $sink_x1 $band_n $sink_x2 $sink_y2] 0.6]

# Tie the vss track, the rs lower ends and the ring to the vss strap
foreach side {left right} {
    lassign [dict get $sink_ring $side] x1 - x2 -
    lay::tap m1 m2 [expr {($x1 + $x2) / 2.0}] 0.4 $chan_vss
}
foreach i {1 3 29 31} {
    lassign [low $ends $i] x1 y1 x2 y2
    set x [expr {$x2 + 0.29}]
    lay::strap m3 $x 1.0 [lindex $vss_strap 0] [expr {$y2 - 0.2}]
    lay::via m1 m3 [list [expr {$x - 0.5}] [expr {$y1 + 0.2}] [expr {$x + 0.5}] [expr {$y2 - 0.2}]]
    lay::tap m1 m3 $x 1.0 [dict get $sink_ring bottom]
    lay::tap m3 m4 $x 1.0 $vss_via
}

# Draw the cascode and its bias diode
set cascode [lay::mos_strips xmnc $nfet $x_cascode [expr {$band_n + 5.44}] 10 0.5 \
    [alternate 8 fold out] [lrepeat 8 vcnf] 1.0]
set diode [lay::device xmncb $nfet $x_diode $y_diode w 1 l 1 nf 1 guard 0]
lassign [dict get $diode strips] diode_s diode_d
lassign [dict get $diode gates_top] diode_g

# Join the diode's drain to its gate and bring them out on metal1
lassign $diode_d dx1 dy1 dx2 dy2
lassign $diode_g gx1 gy1 gx2 gy2
lay::wire m1 [list $dx1 [expr {$dy2 - 0.2}] $dx2 $gy2]
lay::wire m1 [list $gx1 $gy1 $dx2 $gy2]
lay::wire m1 [list $dx1 [expr {$y_diode - 0.25}] [expr {$dx2 + 1.2}] [expr {$y_diode + 0.25}]]
set x_vcn_diode [expr {$dx2 + 0.8}]
lay::via m1 m3 [list [expr {$x_vcn_diode - 0.3}] [expr {$y_diode - 0.25}] [expr {$x_vcn_diode + 0.3}] [expr {$y_diode + 0.25}]]
rise vcn $x_vcn_diode $y_diode

# Bring the diode's source up to rc_0 on the low track
lassign $diode_s sx1 sy1 sx2 sy2
lay::wire m1 [list [expr {$x_rc - 0.4}] [expr {$y_diode - 0.25}] $sx2 [expr {$y_diode + 0.25}]]
lay::via m1 m3 [list [expr {$x_rc - 0.3}] [expr {$y_diode - 0.25}] [expr {$x_rc + 0.3}] [expr {$y_diode + 0.25}]]
lay::strap m3 $x_rc 0.6 $y_diode [lindex $chan_low 1]
lay::tap m2 m3 $x_rc 0.6 $chan_low

# Bring fold, vcnf and out up from the cascode
set x_fold_cascode [expr {$x_cascode - 2.8}]
set x_vcnf_cascode [expr {$x_cascode - 0.6}]
set x_out_cascode [expr {$x_cascode + 1.8}]
set cascode_fold [dict get $cascode bars fold]
lay::strap m3 $x_fold_cascode 0.8 [lindex $cascode_fold 1] [lindex $fold_line 1]
taps $x_fold_cascode 0.8 $cascode_fold
lay::tap m3 m4 $x_fold_cascode 0.8 $fold_line
set cascode_gate [dict get $cascode gates vcnf]
taps $x_vcnf_cascode 0.6 $cascode_gate
rise vcnf $x_vcnf_cascode [lindex $cascode_gate 1]
set cascode_out [dict get $cascode bars out]
taps $x_out_cascode 0.8 $cascode_out

# Ring the cascode on vss
lassign [dict get $cascode bbox] - - - cascode_y2
set cascode_x2 [expr {$x_vcn_diode + 0.6}]
set cascode_ring [lay::ring guard_cascode p vss [list $cascode_x1 $band_n $cascode_x2 $cascode_y2]]
lay::strap m3 $x_cascode 1.0 [lindex $vss_strap 0] [lindex [dict get $cascode_ring bottom] 3]
lay::tap m1 m3 $x_cascode 1.0 [dict get $cascode_ring bottom]
lay::tap m3 m4 $x_cascode 1.0 $vss_via

# Run rst_csa down to the bottom edge between the sink and the cascode
set x_rst_port [expr {($sink_x2 + $cascode_x1) / 2.0}]
lay::strap m3 $x_rst_port 0.6 0 [lindex [dict get $track rst_csa] 1]
lay::tap m2 m3 $x_rst_port 0.6 [dict get $track rst_csa]
dict lappend track_x rst_csa $x_rst_port

# Draw the filter resistors
# The 30 xhigh-po units form three strings of 10 between two dummies.

set filter_x1 [expr {$cascode_x2 + 4.0}]
set filter_half [expr {(32 * 0.35 + 31 * 0.48) / 2.0}]
set filter [lay::res_row res_filter $res_filter [expr {$filter_x1 + $filter_half}] \
    [expr {$band_n + 19.58}] 35 32]
set fends [dict get $filter ends]
chain $fends {1 2 3 4 5 6 7 8 9 10}
chain $fends {11 12 13 14 15 16 17 18 19 20}
chain $fends {21 22 23 24 25 26 27 28 29 30}
lassign [dict get $filter bbox] - - filter_x2 filter_y2
set filter_ring [lay::ring guard_filter p vss [list $filter_x1 $band_n $filter_x2 $filter_y2] 0.6]

# Tie the dummies to the ring
foreach i {0 31} {
    stub [low $fends $i] [mid_y [dict get $filter_ring bottom]] 0.25
    stub [high $fends $i] [mid_y [dict get $filter_ring top]] 0.25
}

# Bring the string ends up to their tracks, and tie the ring to vss
foreach {i net} {1 ibias 10 vbnf 11 vbp 20 vbpf 21 vcn 30 vcnf} {
    set x [lift [high $fends $i]]
    rise $net $x [expr {[lindex [high $fends $i] 3] - 0.8}] 0.3
}
set x_filter [expr {($filter_x1 + $filter_x2) / 2.0}]
lay::strap m3 $x_filter 1.0 [lindex $vss_strap 0] [lindex [dict get $filter_ring bottom] 3]
lay::tap m1 m3 $x_filter 1.0 [dict get $filter_ring bottom]
lay::tap m3 m4 $x_filter 1.0 $vss_via

# Draw the nmos filter caps
# xcfn and xcfc are each drawn as one row of 12 fingers of 20/10, the
# same gate area as 24 of 10/10.

set caps_x1 [expr {$filter_x2 + 4.0}]
set x_caps [expr {$caps_x1 + [half_row 12 10.29]}]
set cfn [lay::mos_strips xcfn $nfet $x_caps [expr {$band_n + 10.44}] 20 10 \
    [lrepeat 13 vss] [lrepeat 12 vbnf] 1.0 dummies 0]
lassign [dict get $cfn bbox] - - - cfn_y2
set cfc [lay::mos_strips xcfc $nfet $x_caps [expr {$cfn_y2 + 0.97 + 10.44}] 20 10 \
    [lrepeat 13 vss] [lrepeat 12 vcnf] 1.0 dummies 0]
set caps_ring [lay::ring guard_caps p vss [list [dict get $cfn bbox] [dict get $cfc bbox]]]
lassign [dict get $caps_ring rings] ring_cfn

# Bring the gates up to their tracks and the sources down to vss
set x_vbnf_caps [expr {$x_caps - 50}]
taps $x_vbnf_caps 0.6 [dict get $cfn gates vbnf]
rise vbnf $x_vbnf_caps [lindex [dict get $cfn gates vbnf] 1]
set x_vcnf_caps [expr {$x_caps - 46}]
taps $x_vcnf_caps 0.6 [dict get $cfc gates vcnf]
rise vcnf $x_vcnf_caps [lindex [dict get $cfc gates vcnf] 1]
foreach dx {-30 0 30} {
    set x [expr {$x_caps + $dx}]
    lay::strap m3 $x 1.0 [lindex $vss_strap 0] [lindex [dict get $cfc bars vss] 3]
    taps $x 1.0 [dict get $cfc bars vss] [dict get $cfn bars vss]
    lay::tap m1 m3 $x 1.0 [dict get $caps_ring bottom]
    lay::tap m1 m3 $x 1.0 [dict get $ring_cfn top]
    lay::tap m3 m4 $x 1.0 $vss_via
}

# Check that the rings of the n band stay under the tracks
foreach ring [list $sink_ring $cascode_ring $filter_ring $caps_ring] {
    if {[lindex [dict get $ring bbox] 3] > [lindex [dict get $track ibias] 0] - 3.0} {
        error "layout: [dict get $ring cell] reaches [lindex [dict get $ring bbox] 3] um, into the tracks"
    }
}

# Draw the input rows
# xmin is two rows of input_fingers/2 fingers, each with a dummy at both
# ends. The rows are 0.97 um apart so that their rings share a side,
# because every p-diffusion must lie within 15 um of an n-tap (LU.3).

set in_nets [alternate $in_row_fingers vdd fold]
set in_gates [lrepeat $in_row_fingers in]
set in_a [lay::mos_strips in_a $pfet_lvt $x_in [expr {$band_p + 10.5}] 20 $input_l_um $in_nets $in_gates 1.0]
lassign [dict get $in_a bbox] - - - in_a_y2
set in_b [lay::mos_strips in_b $pfet_lvt $x_in [expr {$in_a_y2 + 0.97 + 10.5}] 20 $input_l_um $in_nets $in_gates 1.0]
lassign [dict get $in_b bbox] - - - in_b_y2

# Spread the straps with the rows' width, as first drawn for 50 fingers of 0.6 um
set in_scale [expr {$in_half / [half_row 52 0.89]}]

# Strap fold down through both rows to the sink
# The straps share out the part of the rows that lies over the sink's left half.
lassign [span [list [dict get $in_b bars fold] $fold_bar]] fold_lo fold_hi
set fold_reach [expr {0.635 * ($fold_hi - $fold_lo) / 2.0}]
set x_fold_in {}
foreach dx [list [expr {-$fold_reach}] 0 $fold_reach] {
    set x [place_x fold [expr {($fold_lo + $fold_hi) / 2.0 + $dx}] 1.0 \
        [lindex $fold_bar 1] [lindex [dict get $in_b bars fold] 3] $fold_lo $fold_hi]
    lay::strap m3 $x 1.0 [lindex $fold_bar 1] [lindex [dict get $in_b bars fold] 3]
    taps $x 1.0 [dict get $in_b bars fold] [dict get $in_a bars fold] $fold_bar
    lay::tap m3 m4 $x 1.0 $fold_line
    lappend x_fold_in $x
}

# Strap the sources up to vdd
set x_vdd_in {}
foreach dx {-20 20} {
    set y1 [lindex [dict get $in_a bars vdd] 1]
    set x [place_x vdd [expr {$x_in + $dx * $in_scale}] 1.0 $y1 [lindex $vdd_strap 1] \
        {*}[span [list [dict get $in_a bars vdd] [dict get $in_b bars vdd]]]]
    lay::strap m3 $x 1.0 $y1 [lindex $vdd_strap 1]
    taps $x 1.0 [dict get $in_a bars vdd] [dict get $in_b bars vdd]
    lay::tap m3 m4 $x 1.0 $vdd_strap
    lappend x_vdd_in $x
}

# Strap the gates up to the in bar
foreach dx {-7 7} {
    set y1 [lindex [dict get $in_a gates in] 1]
    set x [place_x in [expr {$x_in + $dx * $in_scale}] 1.0 $y1 [lindex $in_bar 1] \
        {*}[span [list [dict get $in_a gates in] [dict get $in_b gates in]]]]
    lay::strap m3 $x 1.0 [lindex [dict get $in_a gates in] 1] [lindex $in_bar 1]
    taps $x 1.0 [dict get $in_a gates in] [dict get $in_b gates in]
}

# Ring the input rows with n-tap on vdd
set guard_in [lay::ring guard_in n vdd [list [dict get $in_a bbox] [dict get $in_b bbox]]]
foreach guard_x $x_vdd_in {
    lay::tap m1 m3 $guard_x 1.0 [dict get $guard_in top]
    lay::tap m1 m3 $guard_x 1.0 [dict get [lindex [dict get $guard_in rings] 0] top]
}

# Draw the reset switch and its inverter
# xmrst sits next to the input rows and its inverter to the right of it,
# so that rst_b stays on the side away from the in straps.

lassign [dict get $in_a bbox] - - in_x2 -
set x_rst [expr {$in_x2 + 6.0}]
set y_rst [expr {$band_p + 36.0}]
set x_inv [expr {$x_rst + 4.0}]
set y_pinv [expr {$band_p + 31.0}]
set y_ninv [expr {$band_p + 24.0}]
set rst [lay::device xmrst $pfet $x_rst $y_rst w 4 l 0.15 nf 1 guard 0]
set inv_p [lay::device xmrpi $pfet $x_inv $y_pinv w 1 l 0.15 nf 1 guard 0]
set inv_n [lay::device xmrni $nfet $x_inv $y_ninv w 0.5 l 0.15 nf 1 guard 0]

# Take in from the left strip and out from the right, by metal2 to metal3 risers
lassign [dict get $rst strips] rst_l rst_r
set cl [expr {([lindex $rst_l 0] + [lindex $rst_l 2]) / 2.0}]
set cr [expr {([lindex $rst_r 0] + [lindex $rst_r 2]) / 2.0}]
set x_in_rst [expr {$x_rst - 1.6}]
set x_out_rst [expr {$x_rst + 1.6}]
lay::via m1 m2 [list [expr {$cl - 0.13}] [expr {$y_rst + 0.9}] [expr {$cl + 0.13}] [expr {$y_rst + 1.8}]]
lay::wire m2 [list [expr {$x_in_rst - 0.3}] [expr {$y_rst + 0.9}] [expr {$cl + 0.13}] [expr {$y_rst + 1.8}]]
lay::via m2 m3 [list [expr {$x_in_rst - 0.3}] [expr {$y_rst + 0.9}] [expr {$x_in_rst + 0.3}] [expr {$y_rst + 1.8}]]
lay::strap m3 $x_in_rst 0.6 [expr {$y_rst + 0.9}] [lindex $in_bar 1]
lay::via m1 m2 [list [expr {$cr - 0.13}] [expr {$y_rst - 1.8}] [expr {$cr + 0.13}] [expr {$y_rst - 0.9}]]
lay::wire m2 [list [expr {$cr - 0.13}] [expr {$y_rst - 1.8}] [expr {$x_out_rst + 0.3}] [expr {$y_rst - 0.9}]]
lay::via m2 m3 [list [expr {$x_out_rst - 0.3}] [expr {$y_rst - 1.8}] [expr {$x_out_rst + 0.3}] [expr {$y_rst - 0.9}]]
lay::strap m3 $x_out_rst 0.6 [expr {$y_rst - 1.8}] [lindex $out_bar 1]
lay::tap m3 m4 $x_out_rst 0.6 $out_bar

# Run rst_b from the gate pad over to the inverter drains
lassign [lindex [dict get $rst gates_top] 0] gx1 gy1 gx2 gy2
set y_rst_b [expr {$gy2 + 0.5}]
lay::wire m1 [list $gx1 $gy1 $gx2 [expr {$y_rst_b + 0.18}]]
lay::via m1 m2 [list [expr {($gx1 + $gx2) / 2.0 - 0.13}] [expr {$y_rst_b - 0.13}] [expr {($gx1 + $gx2) / 2.0 + 0.13}] [expr {$y_rst_b + 0.13}]]
set x_rst_b [expr {$x_inv - 1.3}]
lay::wire m2 [list [expr {($gx1 + $gx2) / 2.0 - 0.13}] [expr {$y_rst_b - 0.18}] [expr {$x_rst_b + 0.18}] [expr {$y_rst_b + 0.18}]]
lay::wire m2 [list [expr {$x_rst_b - 0.18}] [expr {$y_ninv - 0.18}] [expr {$x_rst_b + 0.18}] [expr {$y_rst_b + 0.18}]]
foreach dev [list $inv_p $inv_n] y [list $y_pinv $y_ninv] {
    lassign [lindex [dict get $dev strips] 0] sx1 sy1 sx2 sy2
    lay::wire m1 [list [expr {$x_rst_b - 0.2}] [expr {$y - 0.2}] $sx2 [expr {$y + 0.2}]]
    lay::via m1 m2 [list [expr {$x_rst_b - 0.13}] [expr {$y - 0.13}] [expr {$x_rst_b + 0.13}] [expr {$y + 0.13}]]
}

# Join the inverter gates and run rst_csa down to its track
lassign [lindex [dict get $inv_p gates_bottom] 0] px1 py1 px2 py2
lassign [lindex [dict get $inv_n gates_top] 0] nx1 ny1 nx2 ny2
set y_rst_p [expr {$py1 - 0.5}]
set y_rst_n [expr {$ny2 + 0.5}]
lay::wire m1 [list $px1 [expr {$y_rst_p - 0.18}] $px2 $py2]
lay::wire m1 [list $nx1 $ny1 $nx2 [expr {$y_rst_n + 0.18}]]
lay::via m1 m2 [list [expr {$x_inv - 0.13}] [expr {$y_rst_p - 0.13}] [expr {$x_inv + 0.13}] [expr {$y_rst_p + 0.13}]]
lay::via m1 m2 [list [expr {$x_inv - 0.13}] [expr {$y_rst_n - 0.13}] [expr {$x_inv + 0.13}] [expr {$y_rst_n + 0.13}]]
lay::wire m2 [list [expr {$x_inv - 0.18}] [expr {$y_rst_n - 0.18}] [expr {$x_inv + 0.18}] [expr {$y_rst_p + 0.18}]]
set y_rst_csa [expr {($y_rst_p + $y_rst_n) / 2.0}]
lay::via m2 m3 [list [expr {$x_inv - 0.15}] [expr {$y_rst_csa - 0.3}] [expr {$x_inv + 0.15}] [expr {$y_rst_csa + 0.3}]]
fall rst_csa $x_inv [expr {$y_rst_csa + 0.3}]

# Grow the unused gate pads to the least metal1 area
foreach {dev side} [list $rst gates_bottom $inv_p gates_top $inv_n gates_bottom] {
    lassign [lindex [dict get $dev $side] 0] gx1 gy1 gx2 gy2
    if {$side eq "gates_top"} {set gy2 [expr {$gy1 + 0.36}]} else {set gy1 [expr {$gy2 - 0.36}]}
    lay::wire m1 [list $gx1 $gy1 $gx2 $gy2]
}

# Ring the pfets on vdd and the nfet on vss
set reset_x1 [expr {$x_in_rst - 0.5}]
set reset_x2 [expr {$x_inv + 1.4}]
set rst_ring [lay::ring guard_reset n vdd [list $reset_x1 [expr {$y_rst_p - 0.4}] $reset_x2 [expr {$y_rst_b + 0.4}]]]
set inv_n_ring [lay::ring guard_inverter p vss [list $reset_x1 [expr {$y_ninv - 1.0}] $reset_x2 [expr {$y_rst_n + 0.4}]]]

# Tie the inverter sources to their rings
foreach dev [list $inv_p $inv_n] y [list $y_pinv $y_ninv] ring [list $rst_ring $inv_n_ring] {
    lassign [lindex [dict get $dev strips] 1] sx1 sy1 sx2 sy2
    lay::wire m1 [list $sx1 [expr {$y - 0.2}] [lindex [dict get $ring right] 2] [expr {$y + 0.2}]]
}

# Tie the n ring up to vdd
set x_rst_vdd [expr {$x_inv + 0.9}]
lay::strap m3 $x_rst_vdd 0.6 [lindex [dict get $rst_ring top] 1] [lindex $vdd_strap 1]
lay::tap m1 m3 $x_rst_vdd 0.6 [dict get $rst_ring top]
lay::tap m3 m4 $x_rst_vdd 0.6 $vdd_strap

# Tie the p ring down to the sink ring, or past the sink to the vss strap
# The vss strap is taken only where the inverter has moved beyond the sink
# with wide input rows.
lassign [dict get $inv_n_ring bottom] inv_lo - inv_hi inv_y2
lassign [dict get $sink_ring top] sink_top_x1 sink_top_y1 sink_top_x2 -
set x_inv_n_vss [free_x [expr {$x_inv + 1.2}] 0.6 $sink_top_y1 $inv_y2 \
    [expr {max($inv_lo, $sink_top_x1)}] [expr {min($inv_hi, $sink_top_x2)}]]
if {$x_inv_n_vss ne {}} {
    lay::strap m3 $x_inv_n_vss 0.6 $sink_top_y1 $inv_y2
    lay::tap m1 m3 $x_inv_n_vss 0.6 [dict get $sink_ring top]
} else {
    set x_inv_n_vss [place_x vss [expr {$x_inv + 1.2}] 0.6 [lindex $vss_strap 0] $inv_y2 $inv_lo $inv_hi]
    lay::strap m3 $x_inv_n_vss 0.6 [lindex $vss_strap 0] $inv_y2
    lay::tap m3 m4 $x_inv_n_vss 0.6 $vss_via
}
lay::tap m1 m3 $x_inv_n_vss 0.6 [dict get $inv_n_ring bottom]

# Draw the load rows
# Each 30/4 unit of xmpl, xmpb and xmpc is two fingers of 15/4, so that
# the middle of the diffusion is within 15 um of the ring (LU.3). The two
# rows repeat one pattern of finger pairs, symmetric about its middle,
# each with half the units of xmpl and two of xmpb and xmpc.

set load_x1 [expr {$reset_x2 + 4.0}]
set x_load [expr {$load_x1 + $load_half}]
set load_side [expr {($load_row_units - 1) / 2}]
set load_pattern [concat [lrepeat $load_side a] {b c} [lrepeat [expr {$load_row_units - 2 * $load_side}] a] \
    {c b} [lrepeat $load_side a]]
lassign [pairs $load_pattern vdd {a out b vbp c vcn} {a vbpf b vbp c vbp}] load_nets load_gates
set load_a [lay::mos_strips load_a $pfet $x_load [expr {$band_p + 8.64}] 15 4 $load_nets $load_gates 1.0]
lassign [dict get $load_a bbox] - - - load_a_y2
set load_b [lay::mos_strips load_b $pfet $x_load [expr {$load_a_y2 + 0.97 + 8.64}] 15 4 $load_nets $load_gates 1.0]
lassign [dict get $load_b bbox] - - load_x2 load_y2
set load_ring [lay::ring guard_load n vdd [list [dict get $load_a bbox] [dict get $load_b bbox]]]
lassign [dict get $load_ring rings] ring_load_a

# Spread the straps with the rows' width, as first drawn with 13 pairs a row
set load_scale [expr {$load_half / [half_row 28 4.29]}]

# Strap out up from the cascode through both rows to the out bar
lassign [span [list [dict get $load_a bars out] [dict get $load_b bars out]]] out_lo out_hi
if {$x_out_cascode - 0.4 < $out_lo || $x_out_cascode + 0.4 > $out_hi} {
    error "layout: the cascode's out strap at x = $x_out_cascode misses the load rows ($out_lo to $out_hi)"
}
lay::strap m3 $x_out_cascode 0.8 [lindex $cascode_out 1] [lindex $out_bar 1]
taps $x_out_cascode 0.8 [dict get $load_a bars out] [dict get $load_b bars out]
lay::tap m3 m4 $x_out_cascode 0.8 $out_bar

# Strap the sources up to vdd
set vdd_span [span [list [dict get $load_a bars vdd] [dict get $load_b bars vdd]]]
foreach dx {-50 -25 0 25 50} {
    set y1 [lindex [dict get $load_a bars vdd] 1]
    set x [place_x vdd [expr {$x_load + $dx * $load_scale}] 1.0 $y1 [lindex $vdd_strap 1] {*}$vdd_span]
    lay::strap m3 $x 1.0 $y1 [lindex $vdd_strap 1]
    taps $x 1.0 [dict get $load_a bars vdd] [dict get $load_b bars vdd]
    lay::tap m1 m3 $x 1.0 [dict get $ring_load_a top]
    lay::tap m1 m3 $x 1.0 [dict get $load_ring top]
    lay::tap m3 m4 $x 1.0 $vdd_strap
}

# Strap the rows' out up to the out bar
foreach dx {-38 38} {
    set y1 [lindex [dict get $load_a bars out] 1]
    set x [place_x out [expr {$x_load + $dx * $load_scale}] 0.8 $y1 [lindex $out_bar 1] $out_lo $out_hi]
    lay::strap m3 $x 0.8 $y1 [lindex $out_bar 1]
    taps $x 0.8 [dict get $load_a bars out] [dict get $load_b bars out]
    lay::tap m3 m4 $x 0.8 $out_bar
}

# Bring the bias nodes down to their tracks
set x_vbp_load [drop vbp [expr {$x_load + 8 * $load_scale}] [lindex [dict get $load_b bars vbp] 3] \
    [list [dict get $load_b bars vbp] [dict get $load_b gates vbp] [dict get $load_a bars vbp] [dict get $load_a gates vbp]]]
set x_vcn_load [drop vcn [expr {$x_load + 14 * $load_scale}] [lindex [dict get $load_b bars vcn] 3] \
    [list [dict get $load_b bars vcn] [dict get $load_a bars vcn]]]
set x_vbpf_load [drop vbpf [expr {$x_load - 20 * $load_scale}] [lindex [dict get $load_b gates vbpf] 3] \
    [list [dict get $load_b gates vbpf] [dict get $load_a gates vbpf]]]

# Draw the pmos filter cap
# xcfp is drawn as 12 fingers of 20/10 in two rows of six.

set cfp_x1 [expr {$load_x2 + 4.0}]
set x_cfp [expr {$cfp_x1 + [half_row 6 10.29]}]
set cfp_a [lay::mos_strips xcfp_a $pfet $x_cfp [expr {$band_p + 10.5}] 20 10 \
    [lrepeat 7 vdd] [lrepeat 6 vbpf] 1.0 dummies 0]
lassign [dict get $cfp_a bbox] - - - cfp_a_y2
set cfp_b [lay::mos_strips xcfp_b $pfet $x_cfp [expr {$cfp_a_y2 + 0.97 + 10.5}] 20 10 \
    [lrepeat 7 vdd] [lrepeat 6 vbpf] 1.0 dummies 0]
set cfp_ring [lay::ring guard_xcfp n vdd [list [dict get $cfp_a bbox] [dict get $cfp_b bbox]]]
lassign [dict get $cfp_ring rings] ring_cfp_a

# Strap the cap up to vdd and its gates down to vbpf
foreach dx {-20 0 20} {
    set x [expr {$x_cfp + $dx}]
    lay::strap m3 $x 1.0 [lindex [dict get $cfp_a bars vdd] 1] [lindex $vdd_strap 1]
    taps $x 1.0 [dict get $cfp_a bars vdd] [dict get $cfp_b bars vdd]
    lay::tap m1 m3 $x 1.0 [dict get $ring_cfp_a top]
    lay::tap m1 m3 $x 1.0 [dict get $cfp_ring top]
    lay::tap m3 m4 $x 1.0 $vdd_strap
}
set x_vbpf_cfp [drop vbpf [expr {$x_cfp - 27}] [lindex [dict get $cfp_b gates vbpf] 3] \
    [list [dict get $cfp_b gates vbpf] [dict get $cfp_a gates vbpf]]]

# Draw the feedback cap
# The MiM units of 30x30 stand in three rows, in as many full columns as
# the count allows, and the rest in one shorter column on the right. Each
# column's lowest unit comes down to the bars: its top plate to the out
# bar on metal4, and its bottom plate's margin to the in bar on metal3.

set cf_rows 3
set cf_columns [expr {$cf_units / $cf_rows}]
set cf_rest [expr {$cf_units % $cf_rows}]
set cf_x1 1.35
set cf [lay::device xcf sky130_fd_pr__cap_mim_m3_1 \
    [expr {$cf_x1 + 15.93 + ($cf_columns - 1) * 33.06 / 2.0}] [expr {$cf_bottom + 48.2}] \
    w 30 l 30 nx $cf_columns ny $cf_rows]
set cf_list [lay::cap_units $cf $cf_columns $cf_rows]
lassign [dict get $cf bbox] - - cf_x2 -
if {$cf_rest > 0} {
    # step right by the array's own column pitch, and sit on its lowest row
    lassign [dict get $cf body] mx1 my1 mx2 my2
    lassign [dict get $cf bbox] bx1 - bx2 -
    set cf_step [expr {($mx2 - $mx1 - 30) / ($cf_columns - 1)}]
    set x_column [expr {($bx1 + $bx2) / 2.0 + ($cf_columns + 1) * $cf_step / 2.0}]
    set cf_column [lay::device xcf_column sky130_fd_pr__cap_mim_m3_1 $x_column \
        [expr {$my1 + 15.0 + ($cf_rest - 1) * ($my2 - $my1 - 30) / ($cf_rows - 1) / 2.0}] \
        w 30 l 30 nx 1 ny $cf_rest]
    lappend cf_list {*}[lay::cap_units $cf_column 1 $cf_rest]
    lassign [dict get $cf_column bbox] - - cf_x2 -
}
foreach unit $cf_list {
    lassign [dict get $unit body] x1 y1 x2 y2
    if {$y1 > $cf_bottom + 5} continue
    set x [expr {($x1 + $x2) / 2.0}]
    lay::wire m4 [list [expr {$x - 1.0}] [lindex $out_bar 0] [expr {$x + 1.0}] [expr {$y1 + 2.0}]]
    foreach dx {-8 8} {
        lay::strap m3 [expr {$x + $dx}] 2.0 [lindex $in_bar 0] [lindex [dict get $unit margin] 3]
    }
}

# Set the right edge clear of the widest band or the cap
set right [expr {max($cf_x2, [lindex [dict get $caps_ring bbox] 2], [lindex [dict get $cfp_ring bbox] 2])}]
set edge_right [expr {ceil($right + 3.0)}]

# Draw the tracks, the fold line, the supplies and the in and out bars
dict for {net xs} $track_x {
    set xs [lsort -real $xs]
    lassign [dict get $track $net] y1 y2
    lay::wire m2 [list [expr {[lindex $xs 0] - 0.5}] $y1 [expr {[lindex $xs end] + 0.5}] $y2]
}
lassign [lsort -real [concat $x_fold_in $x_fold_cascode]] fold_x1
lay::wire m4 [list [expr {$fold_x1 - 1.0}] [lindex $fold_line 0] [expr {$x_fold_cascode + 1.0}] [lindex $fold_line 1]]
lay::wire m4 [list 0 [lindex $vss_strap 0] $edge_right [lindex $vss_strap 1]]
lay::wire m4 [list 0 [lindex $vdd_strap 0] $edge_right [lindex $vdd_strap 1]]
lay::wire m4 [list 1.0 [lindex $out_bar 0] $edge_right [lindex $out_bar 1]]
lay::wire m3 [list 0 [lindex $in_bar 0] [expr {max($cf_x2, $x_in_rst + 0.3)}] [lindex $in_bar 1]]
lay::wire m2 [list 0 [lindex [dict get $track ibias] 0] [lindex [lsort -real [dict get $track_x ibias]] 0] [lindex [dict get $track ibias] 1]]

# Label the ports on the cell's edges
lay::port in m3 [list 0 [lindex $in_bar 0] 1.0 [lindex $in_bar 1]] 1
lay::port out m4 [list [expr {$edge_right - 1.0}] [lindex $out_bar 0] $edge_right [lindex $out_bar 1]] 2
lay::port rst_csa m3 [list [expr {$x_rst_port - 0.3}] 0 [expr {$x_rst_port + 0.3}] 1.0] 3
lay::port ibias m2 [list 0 [lindex [dict get $track ibias] 0] 1.0 [lindex [dict get $track ibias] 1]] 4
lay::port vdd m4 [list [expr {$edge_right - 1.0}] [lindex $vdd_strap 0] $edge_right [lindex $vdd_strap 1]] 5 power
lay::port vss m4 [list [expr {$edge_right - 1.0}] [lindex $vss_strap 0] $edge_right [lindex $vss_strap 1]] 6 ground

select top cell
lassign [select bbox] x1 y1 x2 y2
select clear
puts [format "layout: csa is %.2f by %.2f um, right edge at %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $edge_right]
lay::write
quit -noprompt

# Charge-sensitive preamplifier layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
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

# Set the floorplan levels
set edge_right 288.0
set vss_strap {0.0 5.0}
set vss_via {0.5 4.5}
set band_n 8.0
set band_p 69.0
set vdd_strap {116.0 120.0}
set out_bar {121.0 123.0}
set in_bar {124.0 125.5}
set cf_bottom 126.3

# Lay out the channel between the bands
# Bias nets run on metal2 tracks and fold on metal4. Metal3 runs only
# vertically across the whole cell, so risers cross the tracks freely.
set track [dict create \
    ibias {56.0 56.8} vbnf {57.6 58.4} vbp {59.2 60.0} vbpf {60.8 61.6} \
    vcn {62.4 63.2} vcnf {64.0 64.8} rst_csa {65.6 66.4}]
set fold_line {57.0 60.0}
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
set sink_y 34.4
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

# Place the cascode now, because rc_0 runs to it
set cascode_x1 [expr {$sink_x2 + 4.0}]
set cascode_half [half_row 10 0.79]
set x_cascode [expr {$cascode_x1 + $cascode_half}]
set x_diode [expr {$cascode_x1 + 2 * $cascode_half + 3.0}]
set y_diode [expr {$band_n + 3.0}]

# Draw the high-po units below the sink
# From the left they are a dummy, 4 of rs, 8 each of rb, rp and rc, 4 of
# rs and a dummy, with a channel of metal2 tracks above them.
set res_y [expr {$band_n + 7.675}]
set units [lay::res_row res_sink $res_sink $x_sink $res_y 11.19 34]
set ends [dict get $units ends]
set chan_low {25.0 25.6}
set chan_vss {26.4 27.4}
set chan_src {28.2 29.8}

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
set x_fold_in [list [expr {$x_sink_l - 14}] $x_sink_l [expr {$x_sink_l + 14}]]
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

# Draw the input rows
# xmin is two rows of 50 fingers of 20/0.6, each with a dummy at both
# ends. The rows are 0.97 um apart so that their rings share a side,
# because every p-diffusion must lie within 15 um of an n-tap (LU.3).

set in_nets [alternate 50 vdd fold]
set x_in $x_sink_l
set in_a [lay::mos_strips in_a $pfet_lvt $x_in [expr {$band_p + 10.5}] 20 0.6 $in_nets [lrepeat 50 in] 1.0]
lassign [dict get $in_a bbox] - - - in_a_y2
set in_b [lay::mos_strips in_b $pfet_lvt $x_in [expr {$in_a_y2 + 0.97 + 10.5}] 20 0.6 $in_nets [lrepeat 50 in] 1.0]
lassign [dict get $in_b bbox] - - - in_b_y2

# Strap fold down through both rows to the sink
foreach x $x_fold_in {
    lay::strap m3 $x 1.0 [lindex $fold_bar 1] [lindex [dict get $in_b bars fold] 3]
    taps $x 1.0 [dict get $in_b bars fold] [dict get $in_a bars fold] $fold_bar
    lay::tap m3 m4 $x 1.0 $fold_line
}

# Strap the sources up to vdd
set x_vdd_in [list [expr {$x_in - 20}] [expr {$x_in + 20}]]
foreach x $x_vdd_in {
    lay::strap m3 $x 1.0 [lindex [dict get $in_a bars vdd] 1] [lindex $vdd_strap 1]
    taps $x 1.0 [dict get $in_a bars vdd] [dict get $in_b bars vdd]
    lay::tap m3 m4 $x 1.0 $vdd_strap
}

# Strap the gates up to the in bar
foreach x [list [expr {$x_in - 7}] [expr {$x_in + 7}]] {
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
set y_rst 105.0
set x_inv [expr {$x_rst + 4.0}]
set y_pinv 100.0
set y_ninv 93.0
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

# Tie the n ring up to vdd and the p ring down to the sink ring
set x_rst_vdd [expr {$x_inv + 0.9}]
lay::strap m3 $x_rst_vdd 0.6 [lindex [dict get $rst_ring top] 1] [lindex $vdd_strap 1]
lay::tap m1 m3 $x_rst_vdd 0.6 [dict get $rst_ring top]
lay::tap m3 m4 $x_rst_vdd 0.6 $vdd_strap
set x_inv_n_vss [expr {$x_inv + 1.2}]
lay::strap m3 $x_inv_n_vss 0.6 [lindex [dict get $sink_ring top] 1] [lindex [dict get $inv_n_ring bottom] 3]
lay::tap m1 m3 $x_inv_n_vss 0.6 [dict get $inv_n_ring bottom]
lay::tap m1 m3 $x_inv_n_vss 0.6 [dict get $sink_ring top]

# Run rst_csa down to the bottom edge between the sink and the cascode
set x_rst_port [expr {($sink_x2 + $cascode_x1) / 2.0}]
lay::strap m3 $x_rst_port 0.6 0 [lindex [dict get $track rst_csa] 1]
lay::tap m2 m3 $x_rst_port 0.6 [dict get $track rst_csa]
dict lappend track_x rst_csa $x_rst_port

# Draw the load rows
# Each 30/4 unit of xmpl, xmpb and xmpc is two fingers of 15/4, so that
# the middle of the diffusion is within 15 um of the ring (LU.3). The two
# rows repeat one pattern of finger pairs, symmetric about its middle.

set load_x1 [expr {$reset_x2 + 4.0}]
set x_load [expr {$load_x1 + [half_row 28 4.29]}]
lassign [pairs {a a a a b c a c b a a a a} vdd {a out b vbp c vcn} {a vbpf b vbp c vbp}] load_nets load_gates
set load_a [lay::mos_strips load_a $pfet $x_load [expr {$band_p + 8.64}] 15 4 $load_nets $load_gates 1.0]
lassign [dict get $load_a bbox] - - - load_a_y2
set load_b [lay::mos_strips load_b $pfet $x_load [expr {$load_a_y2 + 0.97 + 8.64}] 15 4 $load_nets $load_gates 1.0]
lassign [dict get $load_b bbox] - - load_x2 load_y2
set load_ring [lay::ring guard_load n vdd [list [dict get $load_a bbox] [dict get $load_b bbox]]]
lassign [dict get $load_ring rings] ring_load_a

# Strap the sources up to vdd
foreach dx {-50 -25 0 25 50} {
    set x [expr {$x_load + $dx}]
    lay::strap m3 $x 1.0 [lindex [dict get $load_a bars vdd] 1] [lindex $vdd_strap 1]
    taps $x 1.0 [dict get $load_a bars vdd] [dict get $load_b bars vdd]
    lay::tap m1 m3 $x 1.0 [dict get $ring_load_a top]
    lay::tap m1 m3 $x 1.0 [dict get $load_ring top]
    lay::tap m3 m4 $x 1.0 $vdd_strap
}

# Strap out up to the out bar, one strap rising from the cascode
foreach x [list [expr {$x_load - 38}] $x_out_cascode [expr {$x_load + 38}]] {
    set y1 [lindex [dict get $load_a bars out] 1]
    if {$x == $x_out_cascode} {set y1 [lindex $cascode_out 1]}
    lay::strap m3 $x 0.8 $y1 [lindex $out_bar 1]
    taps $x 0.8 [dict get $load_a bars out] [dict get $load_b bars out]
    lay::tap m3 m4 $x 0.8 $out_bar
}

# Bring the bias nodes down to their tracks
set x_vbp_load [expr {$x_load + 8}]
taps $x_vbp_load 0.6 [dict get $load_b bars vbp] [dict get $load_b gates vbp] \
    [dict get $load_a bars vbp] [dict get $load_a gates vbp]
fall vbp $x_vbp_load [lindex [dict get $load_b bars vbp] 3]
set x_vcn_load [expr {$x_load + 14}]
taps $x_vcn_load 0.6 [dict get $load_b bars vcn] [dict get $load_a bars vcn]
fall vcn $x_vcn_load [lindex [dict get $load_b bars vcn] 3]
set x_vbpf_load [expr {$x_load - 20}]
taps $x_vbpf_load 0.6 [dict get $load_b gates vbpf] [dict get $load_a gates vbpf]
fall vbpf $x_vbpf_load [lindex [dict get $load_b gates vbpf] 3]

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
set x_vbpf_cfp [expr {$x_cfp - 27}]
taps $x_vbpf_cfp 0.6 [dict get $cfp_b gates vbpf] [dict get $cfp_a gates vbpf]
fall vbpf $x_vbpf_cfp [lindex [dict get $cfp_b gates vbpf] 3]

# Draw the feedback cap
# The 15 MiM units of 30x30 sit in three rows of five. The lower units'
# top plates come down to the out bar on metal4, and their bottom plates'
# margins to the in bar on metal3.

set cf [lay::device xcf sky130_fd_pr__cap_mim_m3_1 [expr {2.0 + 81.4}] [expr {$cf_bottom + 48.2}] \
    w 30 l 30 nx 5 ny 3]
foreach unit [lay::cap_units $cf 5 3] {
    lassign [dict get $unit body] x1 y1 x2 y2
    if {$y1 > $cf_bottom + 5} continue
    set x [expr {($x1 + $x2) / 2.0}]
    lay::wire m4 [list [expr {$x - 1.0}] [lindex $out_bar 0] [expr {$x + 1.0}] [expr {$y1 + 2.0}]]
    foreach dx {-8 8} {
        lay::strap m3 [expr {$x + $dx}] 2.0 [lindex $in_bar 0] [lindex [dict get $unit margin] 3]
    }
}
lassign [dict get $cf bbox] - - cf_x2 -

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
lay::wire m3 [list 0 [lindex $in_bar 0] $cf_x2 [lindex $in_bar 1]]
lay::wire m2 [list 0 [lindex [dict get $track ibias] 0] [lindex [lsort -real [dict get $track_x ibias]] 0] [lindex [dict get $track ibias] 1]]

# Label the ports on the cell's edges
lay::port in m3 [list 0 [lindex $in_bar 0] 1.0 [lindex $in_bar 1]] 1
lay::port out m4 [list [expr {$edge_right - 1.0}] [lindex $out_bar 0] $edge_right [lindex $out_bar 1]] 2
lay::port rst_csa m3 [list [expr {$x_rst_port - 0.3}] 0 [expr {$x_rst_port + 0.3}] 1.0] 3
lay::port ibias m2 [list 0 [lindex [dict get $track ibias] 0] 1.0 [lindex [dict get $track ibias] 1]] 4
lay::port vdd m4 [list [expr {$edge_right - 1.0}] [lindex $vdd_strap 0] $edge_right [lindex $vdd_strap 1]] 5 power
lay::port vss m4 [list [expr {$edge_right - 1.0}] [lindex $vss_strap 0] $edge_right [lindex $vss_strap 1]] 6 ground

lay::write
quit -noprompt

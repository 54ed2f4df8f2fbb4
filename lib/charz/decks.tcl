# Characterisation decks

namespace eval charz {}

# Values from start to stop in steps, rounded to a microvolt
proc charz::steps {start stop step} {
    set values {}
    set count [expr {int(floor(($stop - $start)/$step + 1e-6))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [format %.6g [expr {round(($start + $i*$step)*1e6)/1e6}]]
    }
    return $values
}

# Gate voltages of the dc sweep at one supply
proc charz::sweep_gates {vdd} {
    variable grid
    lassign [dict get $grid vgs_sweep_v] start step
    steps $start $vdd $step
}

# Lengths of the grid that the device allows
proc charz::device_lengths {device} {
    variable devices
    variable grid
    set lmin [dict get $devices $device lmin_um]
    lmap length [dict get $grid lengths_um] {
        if {$length < $lmin} continue
        set length
    }
}

# Gate voltages of the noise runs at one supply
proc charz::noise_gates {vdd} {
    variable grid
    lassign [dict get $grid noise_vgs_v] start step
    steps $start $vdd $step
}

# Header lines naming the deck's corner
proc charz::deck_title {what corner} {
    set name [dict get $corner name]
    set line "* $what at $name"
    set passives ""
    if {[dict get $corner res] ne "typ"} {
        set passives ", res [dict get $corner res], cap [dict get $corner cap]"
    }
    return [list $line \
        "* models: section [dict get $corner process] of sky130.lib.spice$passives"]
}

# Title, model load and temperature of a deck
proc charz::deck_head {folder corner what} {
    set lines [deck_title $what $corner]
    lappend lines {*}[model_cards $folder $corner] ".temp [dict get $corner temp]"
}

# Start of a control block that writes wrdata files with a header a block
proc charz::control_head {} {
    list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set appendwrite"
}

# Sign of a device's voltages
proc charz::device_sign {device} {
    variable devices
    expr {[dict get $devices $device polarity] eq "p" ? -1 : 1}
}

# One deck sweeps a device over length, gate and drain voltage at one corner.
# Lengths go through alterparam and reset, because alter of l on a binned
# model keeps the old bin. A pfet gets every voltage negated, and its table
# keeps them the other way round (VSG, VSD).
proc charz::mos_deck {folder corner device} {
    variable grid
    set sign [device_sign $device]
    set model sky130_fd_pr__$device
    set probe @m.xdut.m$model
    set vdd [dict get $corner vdd]
    lassign [dict get $grid vgs_sweep_v] start step
    lassign [dict get $grid noise_decades] fstart fstop

    set lines [deck_head $folder $corner "$device sweeps"]
    lappend lines \
        ".param length=[lindex [device_lengths $device] 0]" \
        "" \
        "* device, its drain current sensed into a 1 ohm transresistance" \
        "vgate g 0 dc 0 ac 1" \
        "vdrain d 0 dc [expr {$sign*[lindex [dict get $grid vds_v] 0]}]" \
        "vsense d dsense 0" \
        "xdut dsense g 0 0 $model w=[dict get $grid width_um] l={length}" \
        "hsense sense 0 vsense 1" \
        "" \
        {*}[control_head] \
        "foreach length [device_lengths $device]" \
        "  alterparam length=\$length" \
        "  reset"

    # noise at set frequencies, before any save, which would keep its vectors out
    lappend lines "  foreach vds [lmap v [dict get $grid noise_vds_v] {expr {$sign*$v}}]" \
        "    alter vdrain dc = \$vds" \
        "    foreach vgs [lmap v [noise_gates $vdd] {expr {$sign*$v}}]" \
        "      alter vgate dc = \$vgs" \
        "      noise v(sense) vgate dec 1 $fstart $fstop" \
        "      setplot noise1" \
        "      let length_um = 0*frequency + \$length" \
        "      let vds_v = 0*frequency + abs(\$vds)" \
        "      let vgs_v = 0*frequency + abs(\$vgs)" \
        "      wrdata noise.dat length_um vds_v vgs_v inoise_spectrum" \
        "      destroy all" \
        "    end" \
        "  end"

    # dc sweeps, after a save of the device's vectors
    lappend lines \
        "  save v(g) $probe\[id\] $probe\[gm\] $probe\[gds\] $probe\[cgg\]" \
        "  foreach vds [lmap v [dict get $grid vds_v] {expr {$sign*$v}}]" \
        "    alter vdrain dc = \$vds" \
        "    dc vgate [expr {$sign*$start}] [expr {$sign*[lindex [sweep_gates $vdd] end]}] [expr {$sign*$step}]" \
        "    let length_um = 0*v(g) + \$length" \
        "    let vds_v = 0*v(g) + abs(\$vds)" \
        "    let vgs_v = [expr {$sign}]*v(g)" \
        "    let id = abs($probe\[id\])" \
        "    let gm = $probe\[gm\]" \
        "    let gds = $probe\[gds\]" \
        "    let cgg = $probe\[cgg\]" \
        "    wrdata dc.dat length_um vds_v vgs_v id gm gds cgg" \
        "    destroy all" \
        "  end" \
        "end" \
        "echo charz: deck finished" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# One deck reads a resistor and a MiM unit at each temperature of the grid
proc charz::passive_deck {folder corner} {
    variable grid
    set lines [deck_head $folder $corner "passive units"]
    lappend lines \
        "" \
        "* res_xhigh_po unit with 0.1 V across, and a MiM unit" \
        "vres r 0 0.1" \
        "xres r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=35" \
        "* res_high_po_1p41 units of two lengths, for its sheet and end resistance" \
        "vhigh_short high_short 0 0.1" \
        "xhigh_short high_short 0 0 sky130_fd_pr__res_high_po_1p41 l=5" \
        "vhigh_long high_long 0 0.1" \
        "xhigh_long high_long 0 0 sky130_fd_pr__res_high_po_1p41 l=20" \
        "vmim c 0 0" \
        "xmim c 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
        "" \
        {*}[control_head] \
        "foreach celsius [dict get $grid temps_c]" \
        "  option temp=\$celsius" \
        "  op" \
        "  let temp_c = \$celsius" \
        "  let r_ohm = 0.1/abs(i(vres))" \
        "  let c_f = @c.xmim.c1\[capacitance\]" \
        "  let high_short_ohm = 0.1/abs(i(vhigh_short))" \
        "  let high_long_ohm = 0.1/abs(i(vhigh_long))" \
        "  wrdata passives.dat temp_c r_ohm c_f high_short_ohm high_long_ohm" \
        "  destroy all" \
        "end" \
        "echo charz: deck finished" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

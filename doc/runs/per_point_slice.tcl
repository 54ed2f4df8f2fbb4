# One deck a point, on a 10-point slice
lappend auto_path lib
package require charz

set limits signoff/channel.limits.toml
set crossings spec/crossings.toml
set work build/runs/per_point_slice
set device nfet_01v8
set corner_name tt
set length_um 0.5
set vds_v 0.5
set point_count 10

proc fail {message} {
    puts stderr "per_point_slice: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# read the corners and the kit
if {[catch {charz::corner_set $limits $crossings} setup]} {
    fail $setup
}
if {[catch {charz::kit_models [dict get $setup kit]} folder]} {
    fail $folder
}

# count the points of the whole characterisation
set dc_points 0
set noise_points 0
set passive_points 0
set starts 0
set devices [dict keys $charz::devices]
foreach corner [dict get $setup corners] {
    set corner_vdd [dict get $corner vdd]
    set gate_count [llength [charz::sweep_gates $corner_vdd]]
    set noise_gate_count [llength [charz::noise_gates $corner_vdd]]
    foreach name $devices {
        set length_count [llength [charz::device_lengths $name]]
        incr dc_points [expr {$length_count*[llength [dict get $charz::grid vds_v]]*$gate_count}]
        incr noise_points [expr {$length_count*[llength [dict get $charz::grid noise_vds_v]]*$noise_gate_count}]
        incr starts
    }
    incr passive_points [llength [dict get $charz::grid temps_c]]
    incr starts
}
set frequencies [charz::noise_frequencies]
puts "per_point_slice: the whole characterisation computes $dc_points dc points and $noise_points noise points\
    ([llength $frequencies] frequencies each), and $passive_points passive operating points, in $starts ngspice starts"

# find the corner and its model load
set corner ""
foreach candidate [dict get $setup corners] {
    if {[dict get $candidate name] eq $corner_name} {
        set corner $candidate
    }
}
if {$corner eq ""} {
    fail "$limits: no corner $corner_name"
}
if {[catch {charz::model_cards $folder $corner} cards]} {
    fail $cards
}

# take every third noise gate of the grid, ten in all
set vdd [dict get $corner vdd]
set noise_gates [charz::noise_gates $vdd]
set gates {}
for {set i 0} {$i < [llength $noise_gates] && [llength $gates] < $point_count} {incr i 3} {
    lappend gates [lindex $noise_gates $i]
}
if {[llength $gates] != $point_count} {
    fail "only [llength $gates] gate voltages on the grid at $corner_name"
}
if {$length_um ni [charz::device_lengths $device]} {
    fail "L $length_um um is not on the grid of $device"
}
if {$vds_v ni [dict get $charz::grid noise_vds_v]} {
    fail "VDS $vds_v V is not a noise drain voltage of the grid"
}

# write one deck a point
file delete -force $work
set model sky130_fd_pr__$device
set probe @m.xdut.m$model
lassign [dict get $charz::grid noise_decades] start_hz stop_hz
set number 0
foreach gate $gates {
    incr number
    set lines [charz::deck_head $folder $corner "$device at VGS $gate V, VDS $vds_v V, L $length_um um"]
    lappend lines \
        "" \
        "vgate g 0 dc $gate ac 1" \
        "vdrain d 0 dc $vds_v" \
        "vsense d dsense 0" \
        "xdut dsense g 0 0 $model w=[dict get $charz::grid width_um] l=$length_um" \
        "hsense sense 0 vsense 1" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "op" \
        "let id = abs($probe\[id\])" \
        "let gm = $probe\[gm\]" \
        "let gds = $probe\[gds\]" \
        "let cgg = $probe\[cgg\]" \
        "print id gm gds cgg" \
        "noise v(sense) vgate dec 1 $start_hz $stop_hz" \
        "setplot noise1" \
        "wrdata noise.dat inoise_spectrum" \
        "echo charz: deck finished" \
        ".endc" \
        ".end"
    charz::write_file [file join $work $number deck.sp] [join $lines \n]\n
}
puts "per_point_slice: wrote $point_count decks of $device at $corner_name, L $length_um um, VDS $vds_v V into $work"

# run the decks one after another and read each point
set here [pwd]
set number 0
foreach gate $gates {
    incr number
    set folder [file join $work $number]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& run.log} message]
    cd $here
    if {$status && [string match "*couldn't execute*" $message]} {
        fail "ngspice cannot be started ($message)"
    }
    if {[catch {
        charz::check_log [file join $folder run.log]
        set log [read_text [file join $folder run.log]]
        set noise [charz::read_wrdata [file join $folder noise.dat] {frequency inoise_spectrum}]
    } message]} {
        fail "point $number (VGS $gate V): $message"
    }
    if {$status} {
        fail "point $number (VGS $gate V): ngspice exited with an error, see [file join $folder run.log]"
    }
    set values {}
    foreach name {id gm gds cgg} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value] || ![charz::is_number $value]} {
            fail "point $number (VGS $gate V): no $name printed in [file join $folder run.log]"
        }
        lappend values $value
    }
    if {[llength $noise] != [llength $frequencies]} {
        fail "point $number (VGS $gate V): noise.dat holds [llength $noise] frequencies, not [llength $frequencies]"
    }
    lassign $values id gm gds cgg
    puts [format "per_point_slice: point %2d of %d, VGS %-5s V: id %.4g A, gm %.4g S, gds %.4g S, cgg %.4g F" \
        $number $point_count $gate $id $gm $gds $cgg]
}
puts "per_point_slice: $point_count decks run, $point_count ngspice starts, every value read"

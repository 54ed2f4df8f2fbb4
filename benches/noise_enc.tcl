# ENC of the noise bench
# Run by signoff after benches/noise.sp, in the project's root, with
# SIGNOFF_DIR holding the deck's tables and SIGNOFF_CORNER naming the corner:
#   tclsh benches/noise_enc.tcl ?-window_ns 200? ?-sizing sizing/channel.tcl?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require measure

set options [dict create -window_ns 200 -sizing [file join $root sizing channel.tcl]]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "noise_enc: unknown option '$name'"
        exit 1
    }
    dict set options $name $value
}
foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "noise_enc: $name is not set"
        exit 1
    }
}

puts "noise_enc: weighting the tables of $env(SIGNOFF_CORNER) by a [dict get $options -window_ns] ns window"
if {[catch {
    measure::noise_figures $env(SIGNOFF_DIR) [dict get $options -sizing] $env(SIGNOFF_CORNER) \
        [expr {[dict get $options -window_ns]*1e-9}]
} result]} {
    puts stderr "noise_enc: $result"
    exit 1
}
lassign $result figures tops

# largest devices, then every figure
dict for {output ranked} $tops {
    dict for {rank top} $ranked {
        puts "noise_enc: largest $rank at $output: [dict get $top device] ([dict get $top kind])"
    }
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

# INL of the linearity bench
# Run by signoff after benches/linearity.sp, in the project's root, with
# SIGNOFF_DIR holding the deck's log run.log:
#   tclsh benches/linearity_inl.tcl ?-full_scale_pc 10?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require measure
package require charz

set options [dict create -full_scale_pc 10]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "linearity_inl: unknown option '$name'"
        exit 1
    }
    dict set options $name $value
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "linearity_inl: SIGNOFF_DIR is not set"
    exit 1
}

puts "linearity_inl: fitting the points of [file join $env(SIGNOFF_DIR) run.log]"
if {[catch {
    set text [join [charz::read_lines [file join $env(SIGNOFF_DIR) run.log] "linearity log"] \n]
    measure::linearity_figures $text [dict get $options -full_scale_pc]
} figures]} {
    puts stderr "linearity_inl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

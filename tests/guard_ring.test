# Guard ring check tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
set scratch [file join $root build guard_test]
set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)]} {set pdk_root $env(PDK_ROOT)}
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]

# start from an empty scratch folder
file delete -force $scratch
file mkdir $scratch

# Build a case layout once and return its GDS
# Magic exits 0 after a script error, so its output is searched for one and
# the GDS, which the case writes last, must exist.
proc case_gds {name} {
    set gds [file join $::scratch $name.gds]
    if {[file exists $gds]} {return $gds}
    puts "guard_ring.test: building $name"
    set here [pwd]
    cd $::scratch
    try {
        catch {exec magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::cases $name.tcl] < /dev/null 2>@1} output
    } finally {
        cd $here
    }
    if {[regexp -line {^Error parsing.*$} $output error] || ![file exists $gds]} {
        error "magic did not build $gds:\n$output"
    }
    return $gds
}

# Run the make target, return its exit status and last line
proc guard {gds cell args} {
    set work [file join $::scratch work_$cell]
    file mkdir $work
    set errors [file join $work make.err]
    puts "guard_ring.test: checking $cell in [file tail $gds]"
    set status 0
    if {[catch {exec make -s --no-print-directory -C $::root check-guard-ring \
            GUARD_GDS=$gds GUARD_CELL=$cell GUARD_WORK=$work {*}$args 2> $errors} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set ::guard_output $output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc guard_case {name} {
    guard [case_gds $name] $name
}

test guard-closed {row in a whole ring passes} -body {
    guard_case guard_ring
} -result {0 {guard ring: closed around 1 input rows of guard_ring}}

test guard-two-rows {two rows in one ring pass} -body {
    guard_case guard_two_rows
} -result {0 {guard ring: closed around 2 input rows of guard_two_rows}}

test guard-no-ring {row without a ring fails} -body {
    guard_case guard_no_ring
} -result {2 {guard ring: FAIL no n-tap in guard_no_ring}}

test guard-open-side {ring without its right side fails} -body {
    guard_case guard_open_side
} -result {2 {guard ring: FAIL ring open around guard_open_side_in_0 (guard_open_side_in) of guard_open_side}}

test guard-gap {ring with a 0.01 um gap fails} -body {
    guard_case guard_gap
} -result {2 {guard ring: FAIL ring open around guard_gap_in_0 (guard_gap_in) of guard_gap}}

test guard-first-outside {first row outside the ring fails} -body {
    guard_case guard_first_outside
} -result {2 {guard ring: FAIL ring open around guard_first_outside_in1_0 (guard_first_outside_in1) of guard_first_outside}}

test guard-second-outside {second row outside the ring fails} -body {
    guard_case guard_second_outside
} -result {2 {guard ring: FAIL ring open around guard_second_outside_in2_0 (guard_second_outside_in2) of guard_second_outside}}

test guard-no-device {layout without an input subcell fails} -body {
    guard_case guard_no_device
} -result {2 {guard ring: FAIL no subcell matching guard_no_device_in* in guard_no_device}}

test guard-device-glob {GUARD_DEVICE picks the input subcell} -body {
    guard [case_gds guard_no_device] guard_no_device GUARD_DEVICE=guard_no_device_load
} -result {0 {guard ring: closed around 1 input rows of guard_no_device}}

test guard-bbox-centre {row without pfet gates is filled from its centre} -body {
    list {*}[guard_case guard_nfet_row] \
        [regexp -line {^guard: guard_nfet_row_in_0 .* filled from its bbox centre$} $guard_output]
} -result {0 {guard ring: closed around 1 input rows of guard_nfet_row} 1}

test guard-missing-file {missing GDS fails} -body {
    guard [file join $scratch no_such.gds] guard_ring
} -match glob -result {2 {guard ring: FAIL no GDS file */build/guard_test/no_such.gds}}

test guard-garbled {text file named .gds fails} -body {
    set gds [file join $scratch guard_garbled.gds]
    file copy -force [file join $cases guard_ring.tcl] $gds
    guard $gds guard_ring
} -match glob -result {2 {guard ring: FAIL */guard_garbled.gds is not a GDS file (no HEADER record)}}

test guard-cut-short {GDS cut short fails} -body {
    set f [open [case_gds guard_ring] rb]
    set data [read $f]
    close $f
    set gds [file join $scratch guard_cut_short.gds]
    set f [open $gds wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
    guard $gds guard_ring
} -match glob -result {2 {guard ring: FAIL */guard_cut_short.gds is cut short or garbled (no ENDLIB record at the end)}}

test guard-wrong-cell {cell not in the GDS fails} -body {
    guard [case_gds guard_ring] guard_nothing
} -match glob -result {2 {guard ring: FAIL no cell guard_nothing in */guard_ring.gds}}

cleanupTests

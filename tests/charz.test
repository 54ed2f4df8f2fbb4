# Characterisation tests
package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
set scratch [file join $root build tests charz]
set bookend [file join $root bin bookend]
lappend auto_path [file join $root lib]
package require charz

set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)]} {
    set pdk_root $env(PDK_ROOT)
}
set kit [file join $pdk_root sky130A libs.tech combined]

file delete -force $scratch
file mkdir $scratch

# Error message of a script that must fail, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run bookend, return exit status and last line of output
proc bookend {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::bookend {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc copy_file {from to} {
    file mkdir [file dirname $to]
    file copy -force $from $to
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# tiny grid for the case run folder: gates 0, 0.5 and 1 V, noise at 0.5 and 1 V
set full_grid $charz::grid
set tiny_grid {
    width_um 10 lengths_um {0.5} vds_v {0.5} vgs_sweep_v {0 0.5}
    noise_vds_v {0.5} noise_vgs_v {0.5 0.5} noise_decades {100 1000} temps_c {-20 27 85}
}
set tiny_corner {name tt process tt vdd 1.0 temp 27 res typ cap typ}
proc with_tiny_grid {script} {
    set charz::grid $::tiny_grid
    try {
        uplevel 1 $script
    } finally {
        set charz::grid $::full_grid
    }
}

# ---- wrdata reader -------------------------------------------------------

set dc_names {v-sweep length_um vds_v vgs_v id gm gds cgg}

test wrdata-good {rows of a wrdata file are read} -body {
    set rows [charz::read_wrdata [file join $cases charz_run dc.dat] $dc_names]
    list [llength $rows] [lindex $rows 1 4]
} -result {3 1.00000000e-05}

test wrdata-garbled {a garbled number fails with its line} -body {
    failure {charz::read_wrdata [file join $cases wrdata_garbled.dat] $dc_names}
} -match glob -result {*wrdata_garbled.dat:3: garbled line, '2.000000-04' is not a number*}

test wrdata-short-line {a line with a missing value fails} -body {
    failure {charz::read_wrdata [file join $cases wrdata_short_line.dat] $dc_names}
} -match glob -result {*wrdata_short_line.dat:3: garbled line, 7 values for 8 vectors*}

test wrdata-nan {nan is not a number} -body {
    failure {charz::read_wrdata [file join $cases wrdata_nan.dat] $dc_names}
} -match glob -result {*wrdata_nan.dat:2: garbled line, 'nan' is not a number*}

test wrdata-header {a header without a vector fails} -body {
    failure {charz::read_wrdata [file join $cases wrdata_wrong_header.dat] $dc_names}
} -match glob -result {*wrdata_wrong_header.dat:1: header 'v-sweep length_um vds_v vgs_v id gm gds' is not *}

test wrdata-missing {a missing file fails} -body {
    failure {charz::read_wrdata [file join $cases no_such.dat] $dc_names}
} -match glob -result {*no_such.dat: no such wrdata file}

test wrdata-empty {a file with no rows fails} -body {
    charz::write_file [file join $scratch empty.dat] ""
    failure {charz::read_wrdata [file join $scratch empty.dat] $dc_names}
} -match glob -result {*empty.dat: no rows}

# ---- ngspice logs --------------------------------------------------------

test log-error {an ngspice error in the log fails} -body {
    failure {charz::check_log [file join $cases lone_error.log]}
} -match glob -result {*lone_error.log: ngspice reported: Error: no such vector gm_s}

test log-unfinished {a log without the deck's last line fails} -body {
    charz::write_file [file join $scratch unfinished.log] "Doing analysis at TEMP = 27\n"
    failure {charz::check_log [file join $scratch unfinished.log]}
} -match glob -result {*unfinished.log: the deck did not finish}

test log-missing {a missing log fails} -body {
    failure {charz::check_log [file join $scratch no_such.log]}
} -match glob -result {*no_such.log: no ngspice log}

# ---- run folder to table rows ---------------------------------------------

test rows-hand {table rows of the case run equal a hand calculation} -body {
    with_tiny_grid {
        set rows [charz::device_rows [file join $cases charz_run] $tiny_corner nfet_01v8]
    }
    list [lindex [dict get $rows mos] 1] [dict get $rows noise]
} -result {{tt 0.5 0.5 0.5 1 20 100 2.2} {{tt 0.5 0.5 0.5 1 20 100 30} {tt 0.5 0.5 1 100 5 50 10}}}

test rows-short-sweep {a sweep with a point missing fails} -body {
    set folder [file join $scratch short_sweep]
    foreach name {run.log dc.dat noise.dat} {
        copy_file [file join $cases charz_run $name] [file join $folder $name]
    }
    set channel [open [file join $cases charz_run dc.dat] r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 end-1]
    close $channel
    charz::write_file [file join $folder dc.dat] [join $lines \n]\n
    with_tiny_grid {
        failure {charz::device_rows $folder $tiny_corner nfet_01v8}
    }
} -match glob -result {*dc.dat: 2 points at L 0.5 um, VDS 0.5 V, not 3}

test rows-missing-noise {a missing noise file fails} -body {
    set folder [file join $scratch no_noise]
    foreach name {run.log dc.dat} {
        copy_file [file join $cases charz_run $name] [file join $folder $name]
    }
    with_tiny_grid {
        failure {charz::device_rows $folder $tiny_corner nfet_01v8}
    }
} -match glob -result {*noise.dat: no such wrdata file}

test rows-wrong-length {a sweep at a length the grid does not hold fails} -body {
    with_tiny_grid {
        set charz::grid [dict replace $::tiny_grid lengths_um {1}]
        failure {charz::device_rows [file join $cases charz_run] $tiny_corner nfet_01v8}
    }
} -match glob -result {*dc.dat: no sweep at L 1 um, VDS 0.5 V}

# ---- corners and the kit ---------------------------------------------------

test corners-channel {the five corners of the specification are read} -body {
    set setup [charz::read_corners [file join $root signoff channel.limits.toml]]
    list [dict get $setup kit] [lmap corner [dict get $setup corners] {
        dict with corner {}
        list $name $process $res $cap $vdd $temp
    }]
} -result {sky130 {{tt tt typ typ 1.8 27} {ss_hot ss high high 1.71 85} {ff_cold ff low low 1.89 -20} {sf_hot sf high low 1.71 85} {fs_cold fs low high 1.89 -20}}}

test corners-no-vdd {a corner without vdd fails} -body {
    failure {charz::read_corners [file join $cases limits_no_vdd.toml]}
} -match glob -result {*limits_no_vdd.toml:5: corner has no vdd}

test corners-garbled {a garbled corner line fails} -body {
    failure {charz::read_corners [file join $cases limits_garbled.toml]}
} -match glob -result {*limits_garbled.toml:8: not a key = value line: 'vdd 1.8'}

test corners-bad-process {an unknown process corner fails} -body {
    failure {charz::read_corners [file join $cases limits_bad_process.toml]}
} -match glob -result {*corner xx: process must be one of tt ss ff sf fs, not 'xx'}

test corners-missing {a missing limits file fails} -body {
    failure {charz::read_corners [file join $cases no_such.toml]}
} -match glob -result {*no_such.toml: no such limits file}

test crossings-added {the crossings follow the corners} -body {
    set setup [charz::corner_set [file join $root signoff channel.limits.toml] \
        [file join $root spec crossings.toml]]
    lmap corner [dict get $setup corners] {dict get $corner name}
} -result {tt ss_hot ff_cold sf_hot fs_cold fs_hot sf_cold}

test crossings-clash {a crossing named as a corner fails} -body {
    failure {charz::corner_set [file join $root signoff channel.limits.toml] \
        [file join $cases crossings_clash.toml]}
} -match glob -result {*crossings_clash.toml: corner tt is also in *channel.limits.toml}

test crossings-other-kit {crossings of another kit fail} -body {
    failure {charz::corner_set [file join $root signoff channel.limits.toml] \
        [file join $cases limits_nokit.toml]}
} -match glob -result {*limits_nokit.toml: kit nokit is not the kit of *channel.limits.toml (sky130)}

test kit-nokit {characterise with kit nokit fails before any run} -body {
    bookend characterise -limits [file join $cases limits_nokit.toml] -crossings "" \
        -out [file join $scratch nokit tables] -work [file join $scratch nokit work]
} -result {1 {bookend: kit nokit is not on this machine: only sky130 (sky130A under PDK_ROOT) can be characterised}}

test kit-nokit-nothing-written {nokit leaves no tables} -body {
    file exists [file join $scratch nokit tables]
} -result 0

test models-passive-corner {res and cap corners are swapped into the process section} -body {
    set cards [charz::model_cards $kit {name ss_hot process ss res high cap low vdd 1.71 temp 85}]
    set text [join $cards \n]
    list [llength [lsearch -all $cards *parameters_fet_ss.spice]] \
        [llength [lsearch -all $cards *parameters_res_high.spice]] \
        [llength [lsearch -all $cards *parameters_cap_low.spice]] \
        [llength [lsearch -all $cards *res_high__cap_low.spice]] \
        [string match *_nom* $text] [string match *typical* $text]
} -result {1 1 1 1 0 0}

test models-no-section {an unknown process section fails} -body {
    failure {charz::model_cards $kit {name xx process xx res typ cap typ vdd 1.8 temp 27}}
} -match glob -result {*sky130.lib.spice: no section xx}

# ---- decks -----------------------------------------------------------------

test deck-one-load {a pfet deck loads the models once and sweeps L by alterparam and reset} -body {
    set deck [charz::mos_deck $kit {name sf_hot process sf res high cap low vdd 1.71 temp 85} pfet_01v8_lvt]
    list [regexp -all {models_fet\.spice} $deck] [regexp -all {\.lib } $deck] \
        [regexp {foreach length 0.35 0.5 0.6 0.8 1 2 4 8\n  alterparam length=\$length\n  reset\n} $deck] \
        [regexp {\n  save [^\n]*\[gm\][^\n]*\n  foreach vds -0.2 -0.5 -1.2\n} $deck] \
        [regexp {dc vgate 0.2 -1.7 -0.025} $deck] [regexp {\.temp 85\n} $deck]
} -result {1 0 1 1 1 1}

# ---- table reader and lookup -------------------------------------------------

set small [charz::read_table [file join $cases table_small.csv]]

test lookup-grid-point {a lookup at a table point returns its row} -body {
    charz::lookup $small tt 2 0.5 vgs_v 0.6 gm_gds
} -result 60.0

test lookup-highest-crossing {where gm/ID repeats, the highest VGS crossing is taken} -body {
    format %.4f [charz::lookup $small tt 1 0.5 gm_id_per_v 21 gm_gds]
} -result 30.8333

test lookup-length {a lookup between lengths interpolates in L} -body {
    format %.4f [charz::lookup $small tt 1.5 0.5 gm_id_per_v 15 gm_gds]
} -result 52.9167

test lookup-id-log {a lookup by ID/W interpolates in log ID/W} -body {
    format %.4f [charz::lookup $small tt 1 0.5 id_w_ua_um [expr {sqrt(0.1)}] gm_id_per_v]
} -result 21.0000

test lookup-gm-id-above {gm/ID just above the table fails} -body {
    failure {charz::lookup $small tt 1 0.5 gm_id_per_v 25.01 gm_gds}
} -match glob -result {gm_id_per_v 25.01 is outside the table at tt, L 1 um, VDS 0.5 V (10 to 25)}

test lookup-gm-id-below {gm/ID just below the table fails} -body {
    failure {charz::lookup $small tt 1 0.5 gm_id_per_v 9.99 gm_gds}
} -match glob -result {gm_id_per_v 9.99 is outside the table*}

test lookup-length-short {L just below the table fails} -body {
    failure {charz::lookup $small tt 0.99 0.5 gm_id_per_v 15 gm_gds}
} -result {length 0.99 um is outside the table at tt (1 to 2 um)}

test lookup-length-long {L just above the table fails} -body {
    failure {charz::lookup $small tt 2.01 0.5 gm_id_per_v 15 gm_gds}
} -result {length 2.01 um is outside the table at tt (1 to 2 um)}

test lookup-vds {a VDS the table does not hold fails} -body {
    failure {charz::lookup $small tt 1 0.6 gm_id_per_v 15 gm_gds}
} -match glob -result {*: VDS 0.6 V is not in the table (0.5 V)}

test lookup-corner {a corner the table does not hold fails} -body {
    failure {charz::lookup $small ss_hot 1 0.5 gm_id_per_v 15 gm_gds}
} -match glob -result {*: no corner ss_hot}

test lookup-column {an unknown column fails} -body {
    failure {charz::lookup $small tt 1 0.5 gm_id_per_v 15 ft_ghz}
} -match glob -result {*: no column ft_ghz}

test table-garbled {a garbled table value fails} -body {
    failure {charz::read_table [file join $cases table_garbled.csv]}
} -match glob -result {*table_garbled.csv:3: '2O' is not a number}

test table-missing {a missing table fails} -body {
    failure {charz::read_table [file join $cases no_such.csv]}
} -match glob -result {*no_such.csv: no such table}

# the committed nfet table, at tt, L 0.5 um, VDS 0.5 V
set nfet [charz::read_table [file join $root tables mos_nfet_01v8.csv]]
set nfet_block [dict get $nfet index {tt 0.5 0.5}]
set nfet_peak [tcl::mathfunc::max {*}[lmap row $nfet_block {lindex $row 5}]]

test lookup-real-inside {gm/ID just inside the committed table's range is found} -body {
    string is double -strict [charz::lookup $nfet tt 0.5 0.5 gm_id_per_v [expr {$nfet_peak*0.999}] id_w_ua_um]
} -result 1

test lookup-real-outside {gm/ID just past the committed table's range fails} -body {
    failure {charz::lookup $nfet tt 0.5 0.5 gm_id_per_v [expr {$nfet_peak*1.001}] id_w_ua_um}
} -match glob -result {gm_id_per_v * is outside the table at tt, L 0.5 um, VDS 0.5 V*}

test lookup-real-length {L just below 0.15 um fails on the committed table} -body {
    failure {charz::lookup $nfet tt 0.149 0.5 gm_id_per_v 15 id_w_ua_um}
} -result {length 0.149 um is outside the table at tt (0.15 to 8 um)}

# ---- worst corner --------------------------------------------------------

test extremes-order {least and greatest, one order} -body {
    charz::extremes {tt 1.0 ss_hot 2.0 ff_cold 1.5}
} -result {tt ss_hot}

test extremes-reverse {least and greatest, the other order} -body {
    charz::extremes {tt 2.0 ss_hot 1.0 ff_cold 1.5}
} -result {ss_hot tt}

test extremes-garbled {a value that is not a number fails} -body {
    failure {charz::extremes {tt 1.0 ss_hot abc}}
} -result {corner ss_hot: 'abc' is not a number}

test extremes-empty {no values fails} -body {
    failure {charz::extremes {}}
} -result {no values to compare}

# The committed table must say what the kit does, whatever the corners' names say.
test worst-committed {the committed worst-corner table names the slow pfet_01v8_lvt at sf and the slow nfet at fs} -body {
    set channel [open [file join $root tables worst_corner.csv] r]
    set text [read $channel]
    close $channel
    list [regexp -line {^pfet_01v8_lvt,vgs_v,.*,fs_hot,sf_cold,greatest,sf_cold$} $text] \
        [regexp -line {^nfet_01v8,vgs_v,.*,sf_hot,fs_cold,greatest,fs_cold$} $text]
} -result {1 1}

# ---- lone-device check ---------------------------------------------------

test gm-agrees-inside-low {4.9 % low is inside 5 %} -body {
    lindex [charz::gm_agrees 0.951 1.0] 1
} -result 1

test gm-agrees-past-low {5.1 % low is past 5 %} -body {
    lindex [charz::gm_agrees 0.949 1.0] 1
} -result 0

test gm-agrees-inside-high {4.9 % high is inside 5 %} -body {
    lindex [charz::gm_agrees 1.049 1.0] 1
} -result 1

test gm-agrees-past-high {5.1 % high is past 5 %} -body {
    lindex [charz::gm_agrees 1.051 1.0] 1
} -result 0

test gm-agrees-garbled {a gm that is not a number fails} -body {
    failure {charz::gm_agrees abc 1.0}
} -result {gm 'abc' is not a positive number}

test lone-good {gm and ID are read from a lone deck's log} -body {
    charz::read_lone [file join $cases lone_good.log]
} -result {gm_s 9.023000e-03 id_a 6.500000e-04}

test lone-no-gm {a log without gm fails} -body {
    failure {charz::read_lone [file join $cases lone_no_gm.log]}
} -match glob -result {*lone_no_gm.log: no gm_s printed}

test lone-garbled {a garbled gm fails} -body {
    failure {charz::read_lone [file join $cases lone_garbled.log]}
} -match glob -result {*lone_garbled.log: gm_s = '9.0x-03' is not a positive number}

test lone-error {a log with an ngspice error fails} -body {
    failure {charz::read_lone [file join $cases lone_error.log]}
} -match glob -result {*ngspice reported: Error*}

test gm-check-bad-device {gm-check of a device that is not characterised fails} -body {
    bookend gm-check -device nfet_01v8_lvt -w 20 -l 0.6 -m 100 -id 0.65 -vds 1.2 \
        -work [file join $scratch gm_bad]
} -result {1 {bookend: gm check: nfet_01v8_lvt is not characterised (only nfet_01v8, pfet_01v8, pfet_01v8_lvt)}}

test gm-check-bad-number {gm-check with a garbled current fails} -body {
    bookend gm-check -device pfet_01v8_lvt -w 20 -l 0.6 -m 100 -id 0.65mA -vds 1.2
} -result {1 {bookend: gm-check: -id must be a number, not '0.65mA'}}

test gm-check-missing-option {gm-check without a bias fails} -body {
    bookend gm-check -device pfet_01v8_lvt -w 20 -l 0.6 -m 100 -vds 1.2
} -result {1 {bookend: gm-check: -id is needed}}

test gm-check-sizing-no-devices {gm-check of a sizing file with no input devices fails} -body {
    bookend gm-check -sizing [file join $cases gm_sizing_no_devices.tcl] -work [file join $scratch gm_none]
} -match glob -result {1 {bookend: *gm_sizing_no_devices.tcl: no input devices (input_devices), so there is no bias to check}}

test gm-check-sizing-unknown-device {gm-check of a sizing file whose device the tables lack fails} -body {
    bookend gm-check -sizing [file join $cases gm_sizing_unknown_device.tcl] -work [file join $scratch gm_unknown]
} -match glob -result {1 {bookend: gm-check: *gm_sizing_unknown_device.tcl: the input device of gain8, nfet_03v3_nvt, is not characterised (only nfet_01v8, pfet_01v8, pfet_01v8_lvt)}}

test gm-check-sizing-garbled {gm-check of a sizing file with a garbled current, or of no file, fails} -body {
    list [bookend gm-check -sizing [file join $cases gm_sizing_garbled.tcl] -work [file join $scratch gm_garbled]] \
        [bookend gm-check -sizing [file join $cases no_such_sizing.tcl]]
} -match glob -result {{1 {bookend: gm-check: csa id_ma must be a number, not '0.65mA'}} {1 {bookend: gm-check: *no_such_sizing.tcl: no such sizing file}}}

# ---- passives against a hand reading of the kit's files ------------------------

# Typed from parameters_res_high.spice, models_resistors.spice and
# parameters_cap_high.spice as they write them: Rs = 2000 + 300 ohm/sq, body tc1 = -1.47e-3 - 5e-7 Rs,
# tc2 = 2.7e-6, tnom = 25 C; MiM Ca = 2e-15 + 2.3e-16 F/um2, dw = 0.15 + 0.095 um.
set hand_rs 2300.0
set hand_tc1 [expr {-1.47e-3 - 5e-7*2300}]
set hand_tc2 2.7e-6
set hand_mim_pf [expr {2.23e-3*(30 + 0.245)**2}]

set passives [charz::kit_passives $kit {name ss_hot process ss res high cap high vdd 1.71 temp 85}]

test passives-file-res-high {res_xhigh_po at res high equals the hand reading} -body {
    list [near [dict get $passives rs_ohm_sq] $hand_rs 1e-9] \
        [near [dict get $passives tc1_per_k] $hand_tc1 1e-9] \
        [near [dict get $passives tc2_per_k2] $hand_tc2 1e-9] \
        [near [dict get $passives ca_ff_um2] 2.23 1e-9] [near [dict get $passives dw_um] 0.245 1e-9] \
        [dict get $passives cap_tc1_per_k]
} -result {1 1 1 1 1 0}

# committed passive table at ss_hot: spread and drift against the hand figures
proc passive_row {corner temp} {
    set channel [open [file join $::root tables passives.csv] r]
    set lines [split [read $channel] \n]
    close $channel
    set columns [split [lindex [lsearch -inline -regexp $lines {^corner,}]] ,]
    foreach line $lines {
        set values [split $line ,]
        if {[lindex $values 0] eq $corner && [lindex $values 3] eq $temp} {
            return [dict create {*}[concat {*}[lmap c $columns v $values {list $c $v}]]]
        }
    }
    error "passives.csv: no row $corner $temp"
}

test passives-table-spread {simulated unit R at res high over res typ is 2300/2000 within 0.5 %} -body {
    set ratio [expr {[dict get [passive_row ss_hot 27] r_unit_kohm]/[dict get [passive_row tt 27] r_unit_kohm]}]
    near $ratio [expr {$hand_rs/2000}] 0.005
} -result 1

test passives-table-mim {simulated MiM unit at cap high equals Ca (30 um + dw)^2 within 0.1 %} -body {
    near [dict get [passive_row ss_hot 27] c_unit_pf] $hand_mim_pf 0.001
} -result 1

test passives-table-drift {the unit scaled by the file's tc at 85 C equals the hand drift within 0.1 %} -body {
    set row [passive_row ss_hot 85]
    set r27 [dict get [passive_row ss_hot 27] r_unit_kohm]
    set hand [expr {$r27*(1 + $hand_tc1*60 + $hand_tc2*3600)/(1 + $hand_tc1*2 + $hand_tc2*4)}]
    list [near [dict get $row r_unit_tc_kohm] $hand 0.001] [near [dict get $row r_unit_kohm] $r27 0.001]
} -result {1 1}

test passives-unknown-name {an expression with an unknown parameter fails} -body {
    failure {charz::evaluate {2000.0+corner_factor*sw_unknown} {corner_factor 1} test}
} -result {test: '2000.0+corner_factor*sw_unknown' names sw_unknown, which is not known}

test passives-missing-file {a missing model file fails} -body {
    failure {charz::kit_param [file join $scratch no_such.spice] sw_cap_mim_ca {corner_factor 1}}
} -match glob -result {*no_such.spice: no such model file}

# ---- gm against a finite difference from a second ngspice run ---------------

# Run a second deck: the kit's own .lib load at tt, the device set at one
# length directly, and the control lines; return the printed values of names
proc second_run {name device length circuit control names} {
    set folder [file join $::scratch $name]
    set lines [list "* $name" ".lib $::kit/sky130.lib.spice tt" ".temp 27" {*}$circuit \
        "xdut dsense g 0 0 sky130_fd_pr__$device w=10 l=$length" \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"]
    charz::write_file [file join $folder deck.sp] [join $lines \n]\n
    puts "charz.test: ngspice $name"
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    set values {}
    foreach value_name $names {
        if {![regexp -line "^$value_name = (\\S+)" $output -> value] || ![charz::is_number $value]} {
            error "$name printed no $value_name:\n$output"
        }
        dict set values $value_name $value
    }
    return $values
}

# Second run of three op points 5 mV apart; gm is the central difference of
# the drain current
proc finite_difference {device length vds vgs} {
    set sign [charz::device_sign $device]
    set circuit [list "vgate g 0 dc 0" "vdrain d 0 dc [expr {$sign*$vds}]" "vsense d dsense 0"]
    set control {}
    foreach {name offset} {low -0.005 mid 0 high 0.005} {
        lappend control "alter vgate dc = [expr {$sign*($vgs + $offset)}]" "op" \
            "let id_$name = abs(i(vsense))" "print id_$name"
    }
    set ids [second_run fd_$device $device $length $circuit $control {id_low id_mid id_high}]
    dict with ids {}
    list [expr {($id_high - $id_low)/0.01}] $id_mid
}

# gm and ID of a table point, in S and A for W = 10 um
proc table_point {device length vds vgs} {
    set table [charz::read_table [file join $::root tables mos_$device.csv]]
    set id_w [charz::lookup $table tt $length $vds vgs_v $vgs id_w_ua_um]
    set gm_id [charz::lookup $table tt $length $vds vgs_v $vgs gm_id_per_v]
    set id [expr {$id_w*10e-6}]
    list [expr {$gm_id*$id}] $id
}

test gm-finite-difference-nfet {nfet gm at a table point equals the finite difference within 2 %} -body {
    lassign [finite_difference nfet_01v8 4 0.5 0.6] gm_fd id_fd
    lassign [table_point nfet_01v8 4 0.5 0.6] gm_table id_table
    list [near $gm_table $gm_fd 0.02] [near $id_table $id_fd 0.002]
} -result {1 1}

test gm-finite-difference-pfet-lvt {pfet_01v8_lvt gm at a table point equals the finite difference within 2 %} -body {
    lassign [finite_difference pfet_01v8_lvt 0.6 1.2 0.5] gm_fd id_fd
    lassign [table_point pfet_01v8_lvt 0.6 1.2 0.5] gm_table id_table
    list [near $gm_table $gm_fd 0.02] [near $id_table $id_fd 0.002]
} -result {1 1}

# ---- noise against a hand calculation and a second ngspice run ----------------

# Second run of one .noise at 1 kHz
proc second_noise {device length vds vgs} {
    set sign [charz::device_sign $device]
    set circuit [list "vgate g 0 dc [expr {$sign*$vgs}] ac 1" "vdrain d 0 dc [expr {$sign*$vds}]" \
        "vsense d dsense 0" "hsense sense 0 vsense 1"]
    set control [list "noise v(sense) vgate lin 1 1e3 1e3" "setplot noise1" \
        "let vn_nv = inoise_spectrum*1e9" "print vn_nv"]
    dict get [second_run noise_$device $device $length $circuit $control vn_nv] vn_nv
}

set lvt_noise [charz::read_table [file join $root tables noise_pfet_01v8_lvt.csv]]
set lvt_mos [charz::read_table [file join $root tables mos_pfet_01v8_lvt.csv]]

test noise-white-hand {lvt density at 100 MHz is sqrt(8kT/3gm) of the table's gm within 15 %} -body {
    set id_w [charz::lookup $lvt_mos tt 0.6 1.2 vgs_v 0.5 id_w_ua_um]
    set gm [expr {[charz::lookup $lvt_mos tt 0.6 1.2 vgs_v 0.5 gm_id_per_v]*$id_w*10e-6}]
    set hand_nv [expr {sqrt(8*1.380649e-23*300.15/(3*$gm))*1e9}]
    near [charz::lookup $lvt_noise tt 0.6 1.2 vgs_v 0.5 vn_100mhz_nv_rthz] $hand_nv 0.15
} -result 1

test noise-flicker-second-run {lvt density at 1 kHz equals a second ngspice run within 1 %} -body {
    near [charz::lookup $lvt_noise tt 0.6 1.2 vgs_v 0.5 vn_1khz_nv_rthz] \
        [second_noise pfet_01v8_lvt 0.6 1.2 0.5] 0.01
} -result 1

test noise-falls {lvt density falls from 100 Hz to 100 MHz, so the columns are in order} -body {
    set row [lsearch -inline -exact -index 3 [dict get $lvt_noise index {tt 0.6 1.2}] 0.5]
    set densities [lrange $row 6 end]
    expr {$densities eq [lsort -real -decreasing $densities]}
} -result 1

cleanupTests

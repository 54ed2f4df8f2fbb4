#!/usr/bin/env tclsh
# Integrator pedestal spread
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require charz
package require netlist

namespace eval pedestal {
    variable ports {in out ref rst_int gate ibias vdd vss}
    variable figures {offset_mv pedestal_mv}
    variable offset_limit_mv 50
}

# Ports of a cell's .subckt line
proc pedestal::subckt_ports {text cell} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
    if {$index < 0} {
        error "no .subckt $cell line"
    }
    if {[string match "+*" [lindex $lines $index+1]]} {
        error ".subckt $cell goes on over a continuation line, which is not read"
    }
    return [lrange [regexp -all -inline {\S+} [lindex $lines $index]] 2 end]
}

# Wrapper that gives a cell the bench's name
proc pedestal::wrapper {cell cell_ports} {
    variable ports
    if {$cell_ports ne $ports} {
        error "$cell has ports '$cell_ports', not '$ports'"
    }
    return [list ".subckt integrator $ports" "xcell $ports $cell" ".ends integrator"]
}

# Add mult=N beside m=N on each kit device line, because the kit scales
# mismatch by its mult parameter and ngspice's m= leaves the draw unscaled
proc pedestal::add_mult {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            error "continuation line '$line' is not read"
        }
        set words [regexp -all -inline {\S+} $line]
        set names [lsearch -all -inline -not [lrange $words 1 end] *=*]
        if {[string match -nocase x* [lindex $words 0]]
                && [string match sky130_fd_pr__* [lindex $names end]]
                && [regexp -nocase {\sm=(\S+)} $line -> count]
                && ![regexp -nocase {\smult=} $line]} {
            regsub -nocase {(\sm=\S+)} $line "\\1 mult=$count" line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# A plain decimal number, finite
proc pedestal::is_number {value} {
    expr {[charz::is_number $value] && ![catch {expr {double($value)}} number] && abs($number) < 1e300}
}

# Figures of one bench log
proc pedestal::read_log {text} {
    variable figures
    variable offset_limit_mv
    if {[regexp -line -nocase {^.*(\merror\M|simulation interrupted|aborted|could not find).*$} $text line]} {
        error "ngspice reports '[string trim $line]'"
    }
    set values {}
    foreach key $figures {
        set lines [regexp -all -inline -line "^\\s*$key\\s*=.*\$" $text]
        if {[llength $lines] == 0} {
            error "no $key"
        }
        if {[llength $lines] > 1} {
            error "$key is printed [llength $lines] times"
        }
        if {![regexp "=\\s*(\\S+)\\s*\$" [lindex $lines 0] -> value] || ![is_number $value]} {
            error "$key is not a number: '[string trim [lindex $lines 0]]'"
        }
        dict set values $key $value
    }

    # refuse a railed OTA, which a false operating point leaves
    if {abs([dict get $values offset_mv]) > $offset_limit_mv} {
        error "offset_mv [dict get $values offset_mv] is beyond $offset_limit_mv mV either way, so the OTA is railed"
    }
    return $values
}

# Mean and sample standard deviation
proc pedestal::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs two values or more, not [llength $values]"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "'$value' is not a number"
        }
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values]/double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    return [list $mean [expr {sqrt($squares/($count - 1))}]]
}

proc pedestal::fail {message} {
    puts stderr "pedestal_spread: $message"
    exit 1
}

proc pedestal::read_file {path} {
    if {[catch {open $path r} channel]} {
        fail $channel
    }
    set text [read $channel]
    close $channel
    return $text
}

# Write one run's folder: netlist with its wrapper, and the deck
proc pedestal::write_run {folder title cards netlist bench params} {
    file mkdir $folder
    file delete [file join $folder rc] [file join $folder run.log]
    charz::write_file [file join $folder cell.spice] $netlist
    if {[catch {netlist::bench_params [lrange $bench 1 end] $params} lines]} {
        fail "tests/cases/pedestal_tt.sp: $lines"
    }
    set deck [list $title {*}$cards ".include [file join $folder cell.spice]" {*}$lines]
    charz::write_file [file join $folder run.sp] [join $deck \n]\n
}

# Run every folder's deck, jobs at a time, keeping each exit status
proc pedestal::run_all {work folders jobs} {
    set lines [list \
        "RUNS = [join $folders { }]" \
        "" \
        "all: \$(RUNS:%=%/rc)" \
        "" \
        "%/rc: %/run.sp" \
        "\t@cd \$* && { OMP_NUM_THREADS=1 ngspice -b run.sp >run.log 2>&1; echo \$\$? >rc; \\" \
        "\t  echo \"pedestal_spread: ngspice finished \$(notdir \$*)\"; }"]
    charz::write_file [file join $work runs.mk] [join $lines \n]\n
    puts "pedestal_spread: running [llength $folders] ngspice decks, $jobs at a time"
    if {[catch {exec make --no-print-directory -s -C $work -f runs.mk -j $jobs >@ stdout 2>@ stderr} message]} {
        fail "ngspice runs: $message"
    }
}

# Figures of one folder, or a failure naming it
proc pedestal::folder_figures {folder} {
    set status [string trim [read_file [file join $folder rc]]]
    if {$status ne "0"} {
        fail "[file tail $folder]: ngspice exited with '$status', see [file join $folder run.log]"
    }
    if {[catch {read_log [read_file [file join $folder run.log]]} values]} {
        fail "[file tail $folder]: $values, see [file join $folder run.log]"
    }
    return $values
}

proc pedestal::number {value} {
    format %.4g $value
}

proc pedestal::main {root argv} {
    # read the options
    set options [dict create -netlists [file join $root netlists] \
        -work [file join $root build runs pedestal_spread] -samples 100 -seed 1 -jobs 1 \
        -out [file join $root sizing pedestal_spread.csv]]
    set usage "usage: pedestal_spread.tcl \[-netlists DIR\] \[-work DIR\] \[-samples N\] \[-seed N\] \[-jobs N\] \[-out FILE\]"
    if {[llength $argv] % 2} {
        fail $usage
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            fail "unknown option $key; $usage"
        }
        dict set options $key $value
    }
    dict with options {}
    foreach {key least} {-samples 2 -seed 1 -jobs 1} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $least} {
            fail "$key must be a whole number of $least or more, not '$value'"
        }
    }
    if {${-seed} + ${-samples} > 2**31} {
        fail "seeds ${-seed} to [expr {${-seed} + ${-samples} - 1}] do not fit ngspice's seed"
    }
    set work [file normalize ${-work}]
    set out_path [file normalize ${-out}]

    # read the corners, the kit and the bench
    if {[catch {
        set setup [charz::corner_set [file join $root signoff channel.limits.toml] \
            [file join $root spec crossings.toml]]
        set kit [charz::kit_models [dict get $setup kit]]
    } message]} {
        fail $message
    }
    set corners [dict get $setup corners]
    set typical ""
    foreach corner $corners {
        if {[dict get $corner name] eq "tt"} {
            set typical $corner
        }
    }
    if {$typical eq "" || [dict get $typical process] ne "tt"} {
        fail "no corner named tt with process tt"
    }
    set bench [split [read_file [file join $root tests cases pedestal_tt.sp]] \n]
    set levels [dict create integrator_x1 {ref_v 0.5 in_v 1.3} integrator_x8 {ref_v 1.3 in_v 0.5}]

    # write the corner runs and the Monte Carlo runs
    set cells {integrator_x1 integrator_x8}
    set folders {}
    set runs {}
    foreach cell $cells {
        set text [read_file [file join ${-netlists} $cell.spice]]
        if {[catch {
            set wrapper [join [wrapper $cell [subckt_ports $text $cell]] \n]
            set mismatch_text [add_mult $text]
        } message]} {
            fail "[file join ${-netlists} $cell.spice]: $message"
        }
        set added [expr {[regexp -all {\smult=} $mismatch_text] - [regexp -all {\smult=} $text]}]
        puts "pedestal_spread: writing the decks of $cell, mult= added to $added kit lines for the Monte Carlo"
        foreach corner $corners {
            set name [dict get $corner name]
            set folder [file join $work ${cell}_$name]
            set params [dict merge [dict get $levels $cell] \
                [dict create vdd [dict get $corner vdd] ibias_ua 10.9]]
            if {[catch {charz::model_cards $kit $corner} cards]} {
                fail "corner $name: $cards"
            }
            write_run $folder "* $cell pedestal at $name" [list {*}$cards ".temp [dict get $corner temp]"] \
                $text\n$wrapper\n $bench $params
            lappend folders $folder
            dict set runs $cell $name [list $folder]
        }

        # ngspice draws the kit's AGAUSS values while it reads the deck, from
        # the seed of `.option seed=N`, and the same seed gives the same draws.
        # Without it, and with `set rndseed=N` in a .spiceinit instead, the
        # draws changed from run to run (ngspice 45).
        set params [dict merge [dict get $levels $cell] \
            [dict create vdd [dict get $typical vdd] ibias_ua 10.9]]
        set mismatch_runs {}
        for {set sample 0} {$sample < ${-samples}} {incr sample} {
            set seed [expr {${-seed} + $sample}]
            set folder [file join $work ${cell}_mismatch_$seed]
            write_run $folder "* $cell pedestal at tt with mismatch, seed $seed" \
                [list ".lib [file join $kit sky130.lib.spice] tt_mm" ".option seed=$seed" \
                    ".temp [dict get $typical temp]"] \
                $mismatch_text\n$wrapper\n $bench $params
            lappend folders $folder
            lappend mismatch_runs $folder
        }
        dict set runs $cell tt_mismatch $mismatch_runs
    }

    # repeat the first seed of x1, to show that a seed sets the draws
    set first [lindex [dict get $runs integrator_x1 tt_mismatch] 0]
    set repeat [file join $work integrator_x1_mismatch_repeat]
    file mkdir $repeat
    file delete [file join $repeat rc] [file join $repeat run.log]
    file copy -force [file join $first cell.spice] $repeat
    charz::write_file [file join $repeat run.sp] [string map [list $first $repeat] \
        [read_file [file join $first run.sp]]]
    lappend folders $repeat

    run_all $work $folders ${-jobs}

    # check the seeds
    set again [folder_figures $repeat]
    set seeds [lrange [dict get $runs integrator_x1 tt_mismatch] 0 1]
    lassign [lmap folder $seeds {folder_figures $folder}] one two
    if {$again ne $one} {
        fail "seed ${-seed} gave '$one' and then '$again'"
    }
    if {[dict get $one pedestal_mv] == [dict get $two pedestal_mv]} {
        fail "seeds ${-seed} and [expr {${-seed} + 1}] gave the same pedestal, [dict get $one pedestal_mv] mV"
    }
    puts "pedestal_spread: seed ${-seed} gave pedestal_mv [dict get $one pedestal_mv] twice,\
        seed [expr {${-seed} + 1}] gave [dict get $two pedestal_mv]"

    # gather the rows
    set rows {}
    set samples {}
    foreach cell $cells {
        dict for {name cell_folders} [dict get $runs $cell] {
            set values [lmap folder $cell_folders {folder_figures $folder}]
            foreach folder $cell_folders value $values {
                lappend samples [join [list $cell [file tail $folder] \
                    [dict get $value pedestal_mv] [dict get $value offset_mv]] ,]
            }
            set row [list $cell $name [llength $values]]
            foreach key {pedestal_mv offset_mv} {
                set list [lmap value $values {dict get $value $key}]
                if {[llength $list] == 1} {
                    lappend row [number [lindex $list 0]] 0
                } else {
                    lassign [spread $list] mean sigma
                    lappend row [number $mean] [number $sigma]
                }
            }
            lappend rows [join $row ,]
        }
    }
    charz::write_file [file join $work samples.csv] [join [list cell,run,pedestal_mv,offset_mv {*}$samples] \n]\n

    # write the table whole, then move it into place
    set last [expr {${-seed} + ${-samples} - 1}]
    set header [list \
        "# pedestal (out - ref 3 us after the gate opens) and offset (out - ref before the reset opens) of each integrator with no input, in mV" \
        "# generated by `tclsh doc/runs/pedestal_spread.tcl[expr {[llength $argv] ? " [join $argv]" : ""}]`; corners from channel.limits.toml and crossings.toml, models from sections of libs.tech/combined/sky130.lib.spice" \
        "# tt_mismatch is the tt_mm section at tt, seeds ${-seed} to $last (.option seed), with the mean and the sample standard deviation; its copies of the netlists carry mult=N beside m=N on every kit device, because the kit scales mismatch by mult" \
        "# bench tests/cases/pedestal_tt.sp: x1 at in 1.3 V and ref 0.5 V, x8 at in 0.5 V and ref 1.3 V, ibias 10.9 uA, 2 pF load" \
        "cell,corner,samples,pedestal_mv,sigma_mv,offset_mv,offset_sigma_mv"]
    charz::write_file $out_path.part [join [concat $header $rows] \n]\n
    file rename -force $out_path.part $out_path
    puts "pedestal_spread: wrote $out_path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pedestal::main $root $argv
}

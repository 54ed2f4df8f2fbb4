# Shared test procedures

# Error message of a script that must fail, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Keys listed in signoff/pending
proc pending_keys {} {
    set keys {}
    foreach line [split [read_file [file join $::root signoff pending]] \n] {
        if {[regexp {^([^#\s]\S*)} $line -> key]} {
            lappend keys $key
        }
    }
    return $keys
}

# A prediction within 20 % of the simulation and not listed, or outside and listed
proc predicted_or_listed {simulated predicted key} {
    set inside [near $predicted $simulated 0.20]
    set listed [expr {$key in [pending_keys]}]
    set off [format "%+.1f %%" [expr {100.0*($predicted/$simulated - 1.0)}]]
    puts "    $key: predicted $predicted against simulated $simulated ($off)"
    if {$inside != $listed} {
        return ok
    }
    if {$inside} {
        return "$key is met ($off) but still listed in signoff/pending"
    }
    return "the prediction is $off off and $key is not listed in signoff/pending"
}

# A requirement met and not listed, or missed and listed in signoff/pending
proc met_or_listed {met key what} {
    set listed [expr {$key in [pending_keys]}]
    if {$met && !$listed} {
        return ok
    }
    if {!$met && $listed} {
        puts "    listed miss $key: $what"
        return ok
    }
    return [expr {$met ? "$key is met but still listed" : "$what, and $key is not listed"}]
}

# Run a bench of tests/cases on a netlist at tt in a folder of its own: the
# kit's models and the netlist come before the bench's lines, its title
# dropped and its .param values set, with the kit's resistors noisy if asked.
# Returns the printed `name = value`
# figures that are numbers; a run that fails returns none.
proc run_case {name folder netlist bench {params {}} {noisy_resistors 0}} {
    package require charz
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    file mkdir $folder
    set lines [netlist::bench_params [split [read_file [file join $::root tests cases $bench]] \n] $params]
    set deck [list "* $name at tt" ".lib [file join $pdk_root sky130A libs.tech combined sky130.lib.spice] tt" \
        ".include $netlist" {*}[lrange $lines 1 end]]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel

    # The kit's res_xhigh_po body is a behavioral resistor, which ngspice
    # leaves noiseless unless told otherwise before it reads the deck. It is
    # asked for only where a bench runs .noise, because a transient of gain8
    # stopped at its first step with it set.
    file delete [file join $folder .spiceinit]
    if {$noisy_resistors} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set enable_noisy_r"
        close $channel
    }
    puts "[file rootname [file tail [info script]]] tests: running ngspice on $name"
    set figures {}
    if {![catch {exec sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1"}]} {
        foreach {-> key value} [regexp -all -inline -line {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} \
                [read_file [file join $folder run.log]]] {
            if {[charz::is_number $value]} {
                dict set figures $key $value
            }
        }
    }
    return $figures
}


# Plots of the csa study

namespace eval sizer {
    variable hot_corners {ss_hot sf_hot fs_hot}
}

proc sizer::run_gnuplot {script work png} {
    file mkdir [file dirname $png]
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH, so $png can't be made"
    }
    set path [file join $work [file rootname [file tail $png]].gp]
    charz::write_file $path [join $script \n]\n
    file delete $png
    if {[catch {exec gnuplot $path 2>@1} message] || ![file isfile $png]} {
        error "gnuplot did not write $png ($message)"
    }
    puts "sizer: wrote $png"
}

# ENC of the worst hot corner or crossing against input width, one curve a
# device and length, at the chosen sink resistor
proc sizer::plot_input {result png work} {
    variable hot_corners
    set chosen [dict get $result choice]
    set blocks {}
    foreach candidate [dict get $result study] {
        set choice [dict get $candidate choice]
        if {[dict get $choice sink_res_l_um] != [dict get $chosen sink_res_l_um]
                || ![dict exists $candidate enc_low]} {
            continue
        }
        set worst 0.0
        foreach corner $hot_corners {
            set worst [expr {max($worst, [dict get $candidate enc_low $corner])}]
        }
        set width [expr {[dict get $choice input_fingers]*20}]
        set feasible NaN
        if {[llength [dict get $candidate fails]] == 0} {
            set feasible $worst
        }
        dict lappend blocks [list [dict get $choice device] [dict get $choice input_l_um]] "$width $worst $feasible"
    }
    set data [file join $work input.dat]
    set text ""
    set curves {}
    set index 0
    dict for {key rows} $blocks {
        lassign $key device l_um
        append text "# $device L $l_um\n" [join $rows \n] "\n\n\n"
        set dash [expr {$device eq "pfet_01v8" ? 2 : 1}]
        set colour [expr {$index + 1}]
        lappend curves "'$data' index $index using 1:2 with lines lw 2 dt $dash lc $colour title '$device, L $l_um um' noenhanced" \
            "'$data' index $index using 1:3 with points pt 7 ps 1.2 lc $colour notitle"
        incr index
    }
    set chosen_width [expr {[dict get $chosen input_fingers]*20}]
    charz::write_file $data $text
    run_gnuplot [list \
        "set terminal pngcairo noenhanced size 900,560 font 'sans,11'" \
        "set output '$png'" \
        "set title 'csa ENC, worst of ss_hot, sf_hot and fs_hot; dots meet every share (bookend size)' noenhanced" \
        "set xlabel 'input width (um)'" \
        "set ylabel 'ENC of the csa (e-)'" \
        "set grid" \
        "set key outside right" \
        "set arrow from $chosen_width, graph 0 to $chosen_width, graph 1 nohead dt 3" \
        "plot [join $curves {, }]"] $work $png
}

# Sink drop against its share of en^2 and the floor, for the chosen input
proc sizer::plot_sink {inputs spec result png work} {
    variable search
    variable shares
    set chosen [dict get $result choice]
    set least [least_settled $inputs [dict get $shares x_nominal]]
    set rows {}
    foreach res_l [dict get $search sink_res_l_um] {
        set choice [dict replace $chosen sink_res_l_um $res_l]
        set floor 0.0
        foreach corner [dict get $inputs corners] {
            set figures [csa_corner $inputs $spec $choice $corner 1.0 [dict get $shares x_nominal] $least]
            set floor [expr {max($floor, [dict get $figures floor_v])}]
            if {[dict get $corner name] eq "ss_hot"} {
                set share [dict get $figures sink_share]
                set levels [csa_levels $inputs $choice $corner 1.0]
                set drop [expr {[dict get $levels i_sink_a]*[dict get $levels rs_ohm]}]
            }
        }
        lappend rows "$drop $share $floor"
    }
    set data [file join $work sink.dat]
    charz::write_file $data [join $rows \n]\n
    run_gnuplot [list \
        "set terminal pngcairo noenhanced size 900,560 font 'sans,11'" \
        "set output '$png'" \
        "set title 'folding sink: its share of en2 at ss_hot and the highest floor (bookend size)' noenhanced" \
        "set xlabel 'sink drop I Rs at ss_hot (V)'" \
        "set ylabel 'share of the input device en2'" \
        "set y2label 'output floor (V)'" \
        "set ytics nomirror" \
        "set y2tics" \
        "set grid" \
        "plot '$data' using 1:2 with linespoints lw 2 title 'sink share', '$data' using 1:3 axes x1y2 with linespoints lw 2 title 'floor'"] \
        $work $png
}

# ENC of the csa at every corner and crossing at each x of the study
proc sizer::plot_corners {result png work} {
    variable shares
    set rows {}
    set index 0
    dict for {name figures} [dict get $result predictions] {
        set row "$index $name"
        foreach x [dict get $shares x_study] {
            append row " [dict get $figures enc_csa_x${x}_e]"
        }
        lappend rows $row
        incr index
    }
    set data [file join $work corners.dat]
    charz::write_file $data [join $rows \n]\n
    set curves {}
    set column 3
    foreach x [dict get $shares x_study] {
        lappend curves "'$data' using 1:$column:xtic(2) with linespoints lw 2 title 'x = $x'"
        incr column
    }
    run_gnuplot [list \
        "set terminal pngcairo noenhanced size 900,560 font 'sans,11'" \
        "set output '$png'" \
        "set title 'csa ENC at each corner with its tau and calibrated Cf (bookend size)' noenhanced" \
        "set ylabel 'ENC of the csa (e-)'" \
        "set grid" \
        "set key top left" \
        "plot [join $curves {, }]"] $work $png
}

# ENC of x8 at its worst corner against C1x8, one curve a candidate and x,
# each point the best x1 branch for that C1x8
proc sizer::plot_chain {chain_result png work} {
    variable candidates
    set best {}
    foreach point [dict get $chain_result points] {
        if {![dict exists $point worst_enc_x8_e]} {
            continue
        }
        set key [list [dict get $point candidate] [dict get $point x]]
        set c1x8 [format %.1f [expr {[dict get $point c1x8_f]*1e12}]]
        set enc [dict get $point worst_enc_x8_e]
        set feasible [expr {[llength [dict get $point fails]] == 0}]
        if {![dict exists $best $key $c1x8] || $enc < [lindex [dict get $best $key $c1x8] 0]} {
            dict set best $key $c1x8 [list $enc $feasible]
        }
    }
    set data [file join $work chain.dat]
    set text ""
    set curves {}
    set index 0
    dict for {key rows} $best {
        lassign $key name x
        append text "# $name x $x\n"
        foreach c1x8 [lsort -real [dict keys $rows]] {
            lassign [dict get $rows $c1x8] enc feasible
            set shown NaN
            if {$feasible} {
                set shown $enc
            }
            append text "$c1x8 $enc $shown\n"
        }
        append text "\n\n"
        set colour [expr {$index + 1}]
        set dash [lsearch -exact {a b c} $name]
        lappend curves "'$data' index $index using 1:2 with lines lw 2 dt [expr {$dash + 1}] lc $colour title '($name) x = $x'" \
            "'$data' index $index using 1:3 with points pt 7 ps 1.2 lc $colour notitle"
        incr index
    }
    charz::write_file $data $text
    run_gnuplot [list \
        "set terminal pngcairo noenhanced size 900,560 font 'sans,11'" \
        "set output '$png'" \
        "set title 'x8 ENC at the worst corner or crossing; dots meet every share (bookend size)'" \
        "set xlabel 'C1x8 (pF)'" \
        "set ylabel 'ENC of x8 (e-)'" \
        "set grid" \
        "set key outside right" \
        "plot [join $curves {, }]"] $work $png
}

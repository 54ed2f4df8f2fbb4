# gm/ID plot

namespace eval charz {
    variable plot_bias {l_um 0.5 vds_v 0.5}
}

# Plot gm/ID against ID/W of the three devices at every corner with gnuplot
proc charz::plot_gm_id {tables png work} {
    variable devices
    variable plot_bias
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH, so $png can't be made"
    }
    file mkdir $work [file dirname $png]

    # one data file a device, one block a corner
    set plots {}
    foreach device [dict keys $devices] {
        set table [read_table [file join $tables mos_$device.csv]]
        set blocks {}
        set corners {}
        foreach row [dict get $table rows] {
            lassign $row corner length vds vgs id_w gm_id
            if {[key $length] ne [key [dict get $plot_bias l_um]]
                    || [key $vds] ne [key [dict get $plot_bias vds_v]] || !($id_w > 1e-4)} {
                continue
            }
            if {$corner ni $corners} {
                lappend corners $corner
            }
            dict lappend blocks $corner "$id_w $gm_id"
        }
        if {[llength $corners] == 0} {
            error "[dict get $table path]: no rows at L [dict get $plot_bias l_um] um, VDS [dict get $plot_bias vds_v] V"
        }
        set data [file join $work $device.dat]
        set text ""
        foreach corner $corners {
            append text "# $corner\n" [join [dict get $blocks $corner] \n] "\n\n\n"
        }
        write_file $data $text
        set curves {}
        foreach corner $corners i [lsearch -all $corners *] {
            lappend curves "'$data' index $i with lines lw 2 title '$corner' noenhanced"
        }
        lappend plots "set title 'sky130_fd_pr__$device' noenhanced" "plot [join $curves {, }]"
    }

    set script [list \
        "set terminal pngcairo size 1500,520 font 'sans,11'" \
        "set output '$png'" \
        "set multiplot layout 1,3 title 'gm/ID against ID/W at L = [dict get $plot_bias l_um] um, |VDS| = [dict get $plot_bias vds_v] V (bookend characterise)' noenhanced" \
        "set logscale x" \
        "set format x '10^{%L}'" \
        "set xrange \[1e-4:1e2\]" \
        "set yrange \[0:35\]" \
        "set grid" \
        "set xlabel 'ID/W (uA/um)'" \
        "set ylabel 'gm/ID (1/V)'" \
        "set key top right" \
        {*}$plots \
        "unset multiplot"]
    set script_path [file join $work gm_id.gp]
    write_file $script_path [join $script \n]\n
    file delete $png
    if {[catch {exec gnuplot $script_path 2>@1} message] || ![file isfile $png]} {
        error "gnuplot did not write $png ($message)"
    }
}

# Channel sizer
package require Tcl 8.6
package provide sizer 0.1
package require charz
package require eqn
package require netlist

namespace eval sizer {
    variable here [file dirname [file normalize [info script]]]

    # csa template: the parts that the netlist and layout draw as they are
    variable template {
        input_w_um 20  sink_fingers 64  sink_w_um 4  sink_l_um 1  sink_res_units 8
        cascode_fingers 8  cascode_w_um 10  cascode_l_um 0.5
        load_fingers 18  load_w_um 30  load_l_um 4  load_reference_fingers 4
        cf_w_um 30  cf_l_um 30  reference_branches 2
        plate_reference 0
    }

    # drain voltages at which the tables are read for the csa's input and
    # gain8's input, the points that the lone-device gm check repeats
    variable input_vds {csa 1.2 gain8 0.5}

    # choices the sizer searches, within what the layout draws
    variable search {
        devices        {pfet_01v8_lvt pfet_01v8}
        input_l_um     {0.5 0.6 0.8 1}
        input_fingers  {60 70 80 90 100 110 120 130 140 150 160}
        sink_res_l_um  {6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
        cf_units_most  24
    }

    # shares of the channel's rows given to the csa, and the stand-in loads on
    # its output until part two sizes the x1 branch and gain8
    variable shares {
        rest_current_ma  0.25
        rest_enc_e       2000
        deficit_pct      0.35
        slew_inl_pct     0.2
        x_nominal        2.5
        x_study          {2 2.5 3}
        g0_margin        1.0
        r1x1_ohm         26.7e3
        c1x1_f           2.5e-12
        load_f           6.5e-12
    }
}

foreach part {inputs csa write plot chain trim levers} {
    source [file join $sizer::here $part.tcl]
}
unset part

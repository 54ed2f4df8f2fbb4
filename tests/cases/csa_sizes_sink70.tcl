# csa sizes with a sink the template does not draw
csa {
    sizes {
        input_device pfet_01v8_lvt  input_fingers 100  input_w_um 20  input_l_um 0.6
        sink_fingers 70  sink_w_um 4  sink_l_um 1
        sink_res_units 8  sink_res_l_um 11.19
        cascode_fingers 8  cascode_w_um 10  cascode_l_um 0.5
        load_fingers 18  load_w_um 30  load_l_um 4  load_reference_fingers 4
        cf_units 15  cf_w_um 30  cf_l_um 30
        ibias_ua 11
    }
}

# integrator sizes of the x1 instance
integrator {
    sizes {
        c1_units 4  c2_units 2  cap_w_um 22.2
        r1_units 4  r1_l_um 0.57  gate_w_um 2
        ota_ratio 4  ibias_ua 10.9
    }
}

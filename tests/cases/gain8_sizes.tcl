# gain8 default sizes: 0.12 mA in the input branch, Cin 4 pF, Cfb 0.5 pF
gain8 {
    sizes {
        input_fingers 30  input_l_um 0.5  current_ratio 11
        cin_units 8  cfb_units 1  cap_w_um 15.7
        ibias_ua 10.9
    }
}

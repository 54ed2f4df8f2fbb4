# sizing whose csa input current carries a unit
input_devices {
    csa {
        device pfet_01v8_lvt  w_um 20  l_um 0.8  m 160  id_ma 0.65mA  vds_v 1.2
    }
}

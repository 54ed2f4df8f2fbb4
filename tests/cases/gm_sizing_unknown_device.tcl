# sizing whose gain8 input is a device the tables do not hold
input_devices {
    csa {
        device pfet_01v8_lvt  w_um 20  l_um 0.8  m 160  id_ma 0.64855  vds_v 1.2
    }
    gain8 {
        device nfet_03v3_nvt  w_um 10  l_um 0.5  m 15  id_ma 0.1199  vds_v 0.5
    }
}

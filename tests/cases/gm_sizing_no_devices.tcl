# sizing without input devices
csa {
    sizes {
        input_device pfet_01v8_lvt  input_fingers 160  input_w_um 20  input_l_um 0.8
    }
}

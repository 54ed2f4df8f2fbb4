# budget points with no leakage_a
base {
    temp_c 27  window_s 200e-9  reset_lead_s 400e-9
    cd_f 100e-12  cgs_f 3e-12  cf_f 27e-12  cbank_f 0
    gm_in_siemens 9e-3  sink_rs_ohm 357  gm_sink_siemens 8.8e-3  gm_load_siemens 0.7e-3
    gain8 8  gm8_siemens 2.4e-3  gain8_excess 0  cin8_f 4e-12  cfb8_f 0.5e-12  cp8_f 1e-12
    r1x1_ohm 16.5e3  c1x1_f 4e-12  c2x1_f 2e-12
    r1x8_ohm 0  c1x8_f 12e-12  c2x8_f 6e-12  gate_ohm 300
    gm_ota_x1_siemens 0.8e-3  gm_ota_x8_siemens 0.8e-3  ota_excess 1.5
    ota_x1_ohm 2500  ota_x8_ohm 1666.7  hold_x1_f 2e-12  hold_x8_f 2e-12  hold_excess 1.5
    dac_x1_ohm 1e6  dac_x8_ohm 1e6  dac_x1_f 20e-12  dac_x8_f 20e-12
}
tt {}

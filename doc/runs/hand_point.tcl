# Hand-sized budget point
# The csa is the hand-sized netlist of CSA sizing, with gm and Cgg from the
# tables (bookend gm) at each corner. gain8, the integrators and the OTAs
# take the plan's starting numbers, with R1x8 left out so that tau x8 stays
# near 80 ns (design review row 27), and each DAC is a string of about
# 1 Mohm at its tap behind a 20 pF filter.
# MiM capacitors scale by the corner's unit (1.818, 2.040, 1.608 pF) and R1
# by the simulated res_xhigh_po unit (257.9, 296.6, 219.3 kohm).
base {
    temp_c 27  window_s 200e-9  leakage_a 30e-9  reset_lead_s 400e-9
    cd_f 100e-12  cgs_f 3.096e-12  cf_f 27.27e-12  cbank_f 0
    gm_in_siemens 9.029e-3  sink_rs_ohm 357  gm_sink_siemens 8.803e-3  gm_load_siemens 0.7079e-3
    gain8 8  gm8_siemens 2.4e-3  gain8_excess 0  cin8_f 4e-12  cfb8_f 0.5e-12  cp8_f 1e-12
    r1x1_ohm 16.5e3  c1x1_f 4e-12  c2x1_f 2e-12
    r1x8_ohm 0  c1x8_f 12e-12  c2x8_f 6e-12  gate_ohm 300
    gm_ota_x1_siemens 0.8e-3  gm_ota_x8_siemens 0.8e-3  ota_excess 1.5
    ota_x1_ohm 2500  ota_x8_ohm 1666.7  hold_x1_f 2e-12  hold_x8_f 2e-12  hold_excess 1.5
    dac_x1_ohm 1e6  dac_x8_ohm 1e6  dac_x1_f 20e-12  dac_x8_f 20e-12
}
tt {}
ss_hot {
    temp_c 85  cgs_f 3.28e-12  cf_f 30.60e-12
    gm_in_siemens 8.390e-3  gm_sink_siemens 7.905e-3  gm_load_siemens 0.6211e-3
    cin8_f 4.488e-12  cfb8_f 0.561e-12
    r1x1_ohm 18.98e3  c1x1_f 4.488e-12  c2x1_f 2.244e-12  c1x8_f 13.46e-12  c2x8_f 6.732e-12
}
fs_hot {
    temp_c 85  cgs_f 3.488e-12  cf_f 30.60e-12
    gm_in_siemens 7.917e-3  gm_sink_siemens 7.943e-3  gm_load_siemens 0.6237e-3
    cin8_f 4.488e-12  cfb8_f 0.561e-12
    r1x1_ohm 14.03e3  c1x1_f 4.488e-12  c2x1_f 2.244e-12  c1x8_f 13.46e-12  c2x8_f 6.732e-12
}

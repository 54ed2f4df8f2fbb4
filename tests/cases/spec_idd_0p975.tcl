# Spec just past the least current the csa sizes at, with the 1/f terms in its ENC
vdd_v               1.8
cd_pf               100
window_ns           200
full_scale_pc       10
polarity            holes
leakage_na          30
idd_max_ma          0.975
enc_max_e           4000
gain_x1             1
gain_x8             8
iref_ua             10
iref_tolerance_pct  3

* lines for the mult= rewrite
xmil fold_left inv tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 m=24
xc1 branch switch_in sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08 m=3
xmgn switch_in gate inv vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xcore in out ref rst_int gate ibias vdd vss integrator_x8 m=2
xmpo out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=120 mult=120

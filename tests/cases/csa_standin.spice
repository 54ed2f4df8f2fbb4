* ideal csa stand-in

* The values are .param lines (standin_*) that tests/csa_benches.test writes
* above this file, so that its hand formulas and the netlist share them.
.subckt csa in out rst_csa ibias vdd vss

* draw a known supply current, sink the bias current
rsupply vdd vss {standin_rsupply_ohm} noisy=0
rbias ibias vss 10k noisy=0

* sense the input through the one noisy resistor
rnoise in sense {standin_rnoise_ohm}

* invert about the reset level with gain standin_gain, then standin_gain_low
* once the output is more than standin_knee_v below the reset level
* The knee is a pwl() table because a ternary expression here upset the
* transient in ngspice 45 even with branches of equal value (t90 off by 2 ns).
bgain pre vss v = pwl(v(sense,vss) - {standin_reset_v},
+ -2, {standin_reset_v + 2*standin_gain},
+ {standin_knee_v/standin_gain}, {standin_reset_v - standin_knee_v},
+ 2, {standin_reset_v - standin_knee_v - standin_gain_low*(2 - standin_knee_v/standin_gain)})

* add one pole, buffer, then the output resistance
rpole pre pole 1k noisy=0
cpole pole vss {1/(1k*standin_pole_rad_s)}
ebuffer core vss pole vss 1
rout core out {standin_rout_ohm} noisy=0

* feedback capacitor and reset switch
cf out in {standin_cf_pf*1p}
sreset out in rst_csa vss reset_switch
.model reset_switch sw vt=0.9 vh=0 ron=1 roff=1e12
.ends csa

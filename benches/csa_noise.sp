* csa output noise weighted by an ideal gated integrator
.param cd_pf=100 window_ns=200 window_over_tau=3
.include $ROOT/benches/csa_sizes.inc
.param vdd=1.8

* supplies, reset open, bias current from outside
vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 0
vbias bias_supply 0 {vdd}
iref bias_supply ibias {ibias_ua*1u}
xdut in out rst ibias vdd vss csa

* dc path through lf, open above a few hertz; test charge into the input
lf out in 1e9
iin 0 in dc 0 ac 1
cd in 0 {cd_pf*1p}

* loads standing for the x1 branch and gain8, without noise of their own
c1x1 out x1_node 2.5p
r1x1 x1_node ground_x 26.7k noisy=0
cin8 out ground_x 4p
vground_x ground_x 0 {vdd/2}

* constants read back after op
vconst_window const_window 0 {window_ns}
vconst_x const_x 0 {window_over_tau}

.control
set num_threads=1
op
let window = v(const_window)*1e-9
let x = v(const_x)
set window = $&window
set x = $&x

* charge gain at 1 MHz gives the corner's Cf
ac lin 1 1meg 1meg
let cf_eff_pf = 1e12/(2*pi*1e6*abs(v(out)))
print cf_eff_pf
set cf_eff_pf = $&cf_eff_pf

* weight the output density by 4 sin^2(pi f window)/(1 + (2 pi f tau)^2)
noise v(out) iin dec 40 1k 1g
setplot noise1
let tau = $window/$x
let weight = 4*sin(pi*frequency*$window)^2/(1+(2*pi*frequency*tau)^2)
let power = integ(onoise_spectrum^2*weight)
let enc_csa_e = sqrt(power[length(power)-1])*$cf_eff_pf*1e-12/(1-exp(-$x))/1.602177e-19
print enc_csa_e
.endc
.end

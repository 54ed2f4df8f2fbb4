* csa pulse response, settling and deficit
.param cd_pf=100 q_fs_pc=10 q_small_pc=0.1 t0_ns=300 window_ns=200
.include $ROOT/benches/csa_sizes.inc
.param vdd=1.8

* supplies, reset released at 100 ns, bias current from outside
vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 pwl 0 {vdd} 100n {vdd} 101n 0
vbias bias_supply 0 {vdd}
iref_full bias_supply ibias_full {ibias_ua*1u}
iref_small bias_supply ibias_small {ibias_ua*1u}
iref_base bias_supply ibias_base {ibias_ua*1u}

* full scale at t0, then a small test charge 250 ns later
xfull in_full out_full rst ibias_full vdd vss csa
cd_full in_full 0 {cd_pf*1p}
iq_full 0 in_full pwl 0 0 {t0_ns*1n} 0 {t0_ns*1n+0.1n} {q_fs_pc*1p/2n} {t0_ns*1n+2n} {q_fs_pc*1p/2n} {t0_ns*1n+2.1n} 0
+ {t0_ns*1n+250n} 0 {t0_ns*1n+250.1n} {q_small_pc*1p/2n} {t0_ns*1n+252n} {q_small_pc*1p/2n} {t0_ns*1n+252.1n} 0
c1x1_full out_full x1_full 2.5p
r1x1_full x1_full ground_x 26.7k
cin8_full out_full ground_x 4p

* full scale alone, the baseline of the test charge
xbase in_base out_base rst ibias_base vdd vss csa
cd_base in_base 0 {cd_pf*1p}
iq_base 0 in_base pwl 0 0 {t0_ns*1n} 0 {t0_ns*1n+0.1n} {q_fs_pc*1p/2n} {t0_ns*1n+2n} {q_fs_pc*1p/2n} {t0_ns*1n+2.1n} 0
c1x1_base out_base x1_base 2.5p
r1x1_base x1_base ground_x 26.7k
cin8_base out_base ground_x 4p

* small charge alone
xsmall in_small out_small rst ibias_small vdd vss csa
cd_small in_small 0 {cd_pf*1p}
iq_small 0 in_small pwl 0 0 {t0_ns*1n} 0 {t0_ns*1n+0.1n} {q_small_pc*1p/2n} {t0_ns*1n+2n} {q_small_pc*1p/2n} {t0_ns*1n+2.1n} 0
c1x1_small out_small x1_small 2.5p
r1x1_small x1_small ground_x 26.7k
cin8_small out_small ground_x 4p
vground_x ground_x 0 {vdd/2}

* constants read back after op
vconst_cd const_cd 0 {cd_pf}
vconst_q const_q 0 {q_fs_pc}
vconst_t0 const_t0 0 {t0_ns}
vconst_window const_window 0 {window_ns}

.control
set num_threads=1
op
let cd_pf = v(const_cd)
let q_pc = v(const_q)
let t0 = v(const_t0)*1e-9
let window = v(const_window)*1e-9
set cd_pf = $&cd_pf
set q_pc = $&q_pc
let t_before = t0 - 1e-9
let t_end = t0 + window
let t_test = t0 + 250e-9 - 1e-9
let t_test_end = t0 + 450e-9
set t0 = $&t0
set t_before = $&t_before
set t_end = $&t_end
set t_test = $&t_test
set t_test_end = $&t_test_end

* reset closed at the start and released at 100 ns, charges from t0
tran 0.1n 800n 0 0.2n
meas tran in0 find v(in_full) at=$t_before
meas tran out0 find v(out_full) at=$t_before
meas tran in_end find v(in_full) at=$t_end
meas tran out_end find v(out_full) at=$t_end
meas tran small0 find v(out_small) at=$t_before
meas tran small_end find v(out_small) at=$t_end
let test_diff = v(out_full) - v(out_base)
meas tran test0 find test_diff at=$t_test
meas tran test_end find test_diff at=$t_test_end
let step_v = out0 - out_end
let step_small_v = small0 - small_end
let step_test_v = test0 - test_end
let deficit_pct = 100*$cd_pf*(in_end - in0)/$q_pc
let fs_gain_ratio = step_test_v/step_small_v
let full90 = out0 - 0.9*step_v
let small90 = small0 - 0.9*step_small_v
meas tran t_full90 when v(out_full)=full90 fall=1 from=$t0
meas tran t_small90 when v(out_small)=small90 fall=1 from=$t0
let slew_ns = (t_full90 - $t0)*1e9
let settle_ns = (t_small90 - $t0)*1e9
print step_v deficit_pct slew_ns settle_ns fs_gain_ratio
.endc
.end

* x8 branch parts at tt: each stage's delay and each resistance in series with C1x8
* The test prepends the kit's .lib and the .include of every cell. Resets
* open and gate conducting; 1 TH inductors across the csa, gain8 and both
* integrators set the operating point and are open at ac. A first ac drives
* the charge into in; a second drives gain8's output with the charge off,
* which with the branch current read from C1 gives gain8's own output
* impedance; a third drives the csa's output. Delays are group delays at
* f_low, which equal each stage's mean (Elmore) delay, and resistances are
* real parts at f_low and f_mid. f_low is 100 kHz because bias-line
* doublets below 30 kHz add slow tails that the window never sees.
.param vdd=1.8 iref_ua=10 f_low=100k f_mid=2meg

* supplies and iref
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias_supply 0 {vdd}
vcode code 0 {vdd}
iref bias_supply iref {iref_ua*1u}

* resets open, gate conducting; gain trim 0, x8 trim 8, pedestals 16
vrst rst 0 0
vgate gate 0 {vdd}
xdut in vdd vss iref rst rst gate vss vss vss vss vss vss code vss vss vss code vss vss vss vss code vss vss vss vss out_x1 out_x8 channel
cd in 0 100p
cl_x1 out_x1 0 2p
cl_x8 out_x8 0 2p

* dc paths with the resets open
ldc_csa xdut.csa_out in 1e12
ldc_gain8 xdut.gain8_out xdut.xgain8.vg 1e12
ldc_x1 out_x1 xdut.xint_x1.inv 1e12
ldc_x8 out_x8 xdut.xint_x8.inv 1e12

* the charge, and probe currents into gain8's and the csa's outputs
iq 0 in dc 0 ac 1
iz8 0 xdut.gain8_out dc 0 ac 0
izcsa 0 xdut.csa_out dc 0 ac 0

* constants read back after op
vconst_low const_low 0 {f_low}
vconst_mid const_mid 0 {f_mid}

.control
set num_threads=1
echo "x8_tau_parts: operating point"
op
let c1x8_pf = @c.xdut.xint_x8.xc1.c1[capacitance]*1e12
let c2x8_pf = @c.xdut.xint_x8.xc2.c1[capacitance]*1e12
let c1x1_pf = @c.xdut.xint_x1.xc1.c1[capacitance]*1e12
let c2x1_pf = @c.xdut.xint_x1.xc2.c1[capacitance]*1e12
let cc_x8_pf = @c.xdut.xint_x8.xcc.c1[capacitance]*1e12
let cc_x1_pf = @c.xdut.xint_x1.xcc.c1[capacitance]*1e12
let gate_op_ohm = 1/(@m.xdut.xint_x8.xmgn.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xint_x8.xmgp.msky130_fd_pr__pfet_01v8_lvt[gds])
let gm8_ms = @m.xdut.xgain8.xmin.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm_ota_x8_ms = @m.xdut.xint_x8.xmil.msky130_fd_pr__nfet_03v3_nvt[gm]*1e3
let gm_out_x8_ms = (@m.xdut.xint_x8.xmpo.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xint_x8.xmno.msky130_fd_pr__nfet_01v8[gm])*1e3
let gm_csa_ms = @m.xdut.xcsa.xmin.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
print c1x8_pf c2x8_pf c1x1_pf c2x1_pf cc_x8_pf cc_x1_pf gate_op_ohm gm8_ms gm_ota_x8_ms gm_out_x8_ms gm_csa_ms
let f_low = v(const_low)
let f_mid = v(const_mid)
set f_low = $&f_low
set f_mid = $&f_mid
let c1x8 = c1x8_pf*1e-12
let c1x1 = c1x1_pf*1e-12
set c1x8 = $&c1x8
set c1x1 = $&c1x1

echo "x8_tau_parts: ac with the charge into in"
ac dec 40 1k 100meg
let w = 2*pi*frequency
let j = sqrt(-1)
let i_c1 = j*w*$c1x8*(v(xdut.xint_x8.branch) - v(xdut.xint_x8.switch_in))
let i_c1x1 = j*w*$c1x1*(v(xdut.xint_x1.branch) - v(xdut.xint_x1.switch_in))
* stage transfers, each flat at the low end
let h_csa = j*w*v(xdut.csa_out)
let h_gain8 = v(xdut.gain8_out)/v(xdut.csa_out)
let h_q8 = i_c1
let h_out8 = j*w*v(out_x8)
let h_q1 = i_c1x1
let h_out1 = j*w*v(out_x1)
let h_ota8 = j*w*v(out_x8)/i_c1
let h_ota1 = j*w*v(out_x1)/i_c1x1
let i_per_v8 = i_c1/v(xdut.csa_out)
* impedances in series with each C1
let z_r1 = (v(xdut.gain8_out) - v(xdut.xint_x8.branch))/i_c1
let z_gate = (v(xdut.xint_x8.switch_in) - v(xdut.xint_x8.inv))/i_c1
let z_ota = v(xdut.xint_x8.inv)/i_c1
let z_c1 = (v(xdut.xint_x8.branch) - v(xdut.xint_x8.switch_in))/i_c1
let z_r1x1 = (v(xdut.csa_out) - v(xdut.xint_x1.branch))/i_c1x1
let z_gate1 = (v(xdut.xint_x1.switch_in) - v(xdut.xint_x1.inv))/i_c1x1
let z_ota1 = v(xdut.xint_x1.inv)/i_c1x1
foreach name h_csa h_gain8 h_q8 h_out8 h_q1 h_out1 h_ota8 h_ota1
  let delay = -deriv(cph($name))/(2*pi)
  meas ac delay_low find delay at=$f_low
  let delay_ns = delay_low*1e9
  echo {$name}_delay_ns = $&delay_ns
end
foreach name z_r1 z_gate z_ota z_r1x1 z_gate1 z_ota1
  let re = real($name)
  let im = imag($name)
  meas ac re_low find re at=$f_low
  meas ac re_mid find re at=$f_mid
  meas ac im_mid find im at=$f_mid
  echo {$name}_low_ohm = $&re_low
  echo {$name}_mid_ohm = $&re_mid
  echo {$name}_mid_im_ohm = $&im_mid
end
let c1_check = -1/(imag(z_c1)*w)
meas ac c1_low find c1_check at=$f_low
let c1x8_ac_pf = c1_low*1e12
let g8_mag = abs(h_gain8)
meas ac gain8_low find g8_mag at=$f_low
print c1x8_ac_pf gain8_low
wrdata x8_tau_parts_charge.dat h_csa h_gain8 h_q8 h_out8 z_r1 z_gate z_ota h_ota8 i_per_v8

echo "x8_tau_parts: ac with gain8's output driven"
alter iq acmag = 0
alter iz8 acmag = 1
ac dec 40 1k 100meg
let w = 2*pi*frequency
let j = sqrt(-1)
let i_c1 = j*w*$c1x8*(v(xdut.xint_x8.branch) - v(xdut.xint_x8.switch_in))
let z_gain8 = v(xdut.gain8_out)/(1 - i_c1)
* gain8's own transfer, its output as if unloaded: v = a8 v(csa) - z i
let a8 = ac1.h_gain8 + z_gain8*ac1.i_per_v8
let delay = -deriv(cph(a8))/(2*pi)
meas ac delay_low find delay at=$f_low
let a8_delay_ns = delay_low*1e9
let a8_mag = abs(a8)
meas ac a8_low find a8_mag at=$f_low
let a8_3db = a8_low/sqrt(2)
meas ac a8_f3db_hz when a8_mag=a8_3db fall=1
let re = real(z_gain8)
let im = imag(z_gain8)
meas ac re_low find re at=$f_low
meas ac re_mid find re at=$f_mid
meas ac im_mid find im at=$f_mid
let ro8_low_ohm = re_low
let ro8_mid_ohm = re_mid
let ro8_mid_im_ohm = im_mid
print a8_delay_ns a8_low a8_f3db_hz ro8_low_ohm ro8_mid_ohm ro8_mid_im_ohm
wrdata x8_tau_parts_ro8.dat z_gain8 a8

echo "x8_tau_parts: ac with the csa's output driven"
alter iz8 acmag = 0
alter izcsa acmag = 1
ac dec 40 1k 100meg
let re = real(v(xdut.csa_out))
meas ac re_low find re at=$f_low
meas ac re_mid find re at=$f_mid
let zcsa_low_ohm = re_low
let zcsa_mid_ohm = re_mid
print zcsa_low_ohm zcsa_mid_ohm
echo "x8_tau_parts: results"
.endc
.end

* x8 branch step at tt: time to 63 % and share at 200 ns of each stage
* The test prepends the kit's .lib and the .include of every cell. Resets
* open and gate conducting throughout. Conductances of 1 nS across the csa,
* gain8 and both integrators set the operating point and open at 0.5 us,
* because a fixed 1 Gohm across gain8's Cfb droops its step 1 % in 2 us. A small charge
* of holes arrives at 1 us; each stage is read against its level before.
* The time to 63 % counts from the charge's midpoint.
.param vdd=1.8 iref_ua=10 charge_pc=0.1 t_charge=1u t_end=3u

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
bdc_csa xdut.csa_out in i = v(xdut.csa_out, in)*(time < 0.5u ? 1e-9 : 0)
bdc_gain8 xdut.gain8_out xdut.xgain8.vg i = v(xdut.gain8_out, xdut.xgain8.vg)*(time < 0.5u ? 1e-9 : 0)
bdc_x1 out_x1 xdut.xint_x1.inv i = v(out_x1, xdut.xint_x1.inv)*(time < 0.5u ? 1e-9 : 0)
bdc_x8 out_x8 xdut.xint_x8.inv i = v(out_x8, xdut.xint_x8.inv)*(time < 0.5u ? 1e-9 : 0)

* the charge, 1 ns long
iq 0 in pulse 0 {charge_pc*1e-12/1n} {t_charge} 0.1n 0.1n 0.9n 1

* constants read back after op
vconst_t const_t 0 {t_charge}
vconst_end const_end 0 {t_end}

.control
set num_threads=1
echo "x8_tau_step: operating point"
op
let csa_v = v(xdut.csa_out)
let gain8_v = v(xdut.gain8_out)
let x1_v = v(out_x1)
let x8_v = v(out_x8)
let c1x8_pf = @c.xdut.xint_x8.xc1.c1[capacitance]*1e12
let c2x8_pf = @c.xdut.xint_x8.xc2.c1[capacitance]*1e12
let c1x1_pf = @c.xdut.xint_x1.xc1.c1[capacitance]*1e12
let c2x1_pf = @c.xdut.xint_x1.xc2.c1[capacitance]*1e12
let gate_x8_ohm = 1/(@m.xdut.xint_x8.xmgn.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xint_x8.xmgp.msky130_fd_pr__pfet_01v8_lvt[gds])
let gm8_ms = @m.xdut.xgain8.xmin.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm_ota_x8_ms = @m.xdut.xint_x8.xmil.msky130_fd_pr__nfet_03v3_nvt[gm]*1e3
print csa_v gain8_v x1_v x8_v c1x8_pf c2x8_pf c1x1_pf c2x1_pf gate_x8_ohm gm8_ms gm_ota_x8_ms
let t_charge = v(const_t)
let t_end = v(const_end)
set t_charge = $&t_charge
set t_end = $&t_end

echo "x8_tau_step: transient to $t_end s"
save xdut.csa_out xdut.gain8_out out_x1 out_x8 xdut.xint_x8.branch xdut.xint_x8.switch_in xdut.xint_x8.inv xdut.xint_x1.inv
tran 0.2n $t_end 0 0.5n
let t_mid = $t_charge + 0.5n
let t_window = t_mid + 200n
set t_mid = $&t_mid
set t_window = $&t_window
* stages by name; q8 is the charge collected on C1x8, over C1x8
let csa = v(xdut.csa_out)
let gain8 = v(xdut.gain8_out)
let q8 = v(xdut.xint_x8.branch) - v(xdut.xint_x8.switch_in)
let x1 = v(out_x1)
let x8 = v(out_x8)
* each step against its level before the charge: the time to 63 % from the
* charge's midpoint, and the share reached 200 ns after it
foreach name csa gain8 q8 x1 x8
  meas tran before find $name at=$t_charge
  meas tran after avg $name from=2.9u to=$t_end
  meas tran at_window find $name at=$t_window
  let level = before + 0.632*(after - before)
  set level = $&level
  if after < before
    meas tran t63 when $name=$level fall=1 from=$t_charge
  else
    meas tran t63 when $name=$level rise=1 from=$t_charge
  end
  let t63_ns = (t63 - $t_mid)*1e9
  let step_mv = (after - before)*1e3
  let share = (at_window - before)/(after - before)
  echo {$name}_step_mv = $&step_mv
  echo {$name}_t63_ns = $&t63_ns
  echo {$name}_share_200ns = $&share
end
wrdata x8_tau_step.dat v(xdut.csa_out) v(xdut.gain8_out) v(out_x1) v(out_x8) v(xdut.xint_x8.branch) v(xdut.xint_x8.switch_in) v(xdut.xint_x8.inv) v(xdut.xint_x1.inv)
echo "x8_tau_step: results"
.endc
.end

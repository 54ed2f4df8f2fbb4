* integrator step response, hold and open-loop gain at tt
.param vdd=1.8 ibias_ua=10.9 ref_v=0.5 in_v=1.3 step_v=0.32 small_v=0.032 t0_ns=300 window_ns=200
.param lead_ns=20 rise_ns=10 settle_ns=16000 probe_v=0.05 swing_v=1.0 sense=1

* supplies, bias currents from outside
vdd vdd 0 {vdd}
vdd_base vdd_base 0 {vdd}
vdd_small vdd_small 0 {vdd}
vdd_gain vdd_gain 0 {vdd}
vss vss 0 0
vref ref 0 {ref_v}
vbias bias_supply 0 {vdd}
iref bias_supply ibias {ibias_ua*1u}
iref_base bias_supply ibias_base {ibias_ua*1u}
iref_small bias_supply ibias_small {ibias_ua*1u}
iref_gain bias_supply ibias_gain {ibias_ua*1u}

* gate closed through the reset so that C1 starts at in - ref, reset released
* at t0, gate opened after the window
vrst rst 0 pwl 0 {vdd} {t0_ns*1n} {vdd} {t0_ns*1n+1n} 0
vgate gate 0 pwl 0 {vdd} {(t0_ns+lead_ns+window_ns)*1n} {vdd} {(t0_ns+lead_ns+window_ns)*1n+1n} 0
vgate_hold gate_hold 0 {vdd}

* ramp on the input 20 ns after t0, falling for sense 1 (output rises from a
* low ref, x1) and rising for sense -1 (output falls from a high ref, x8). The
* ramp takes rise_ns, 10 ns, because in the channel the input comes from the
* csa (about 13 ns rise) or gain8 and never as a sharp edge.
xdut in out ref rst gate ibias vdd vss integrator
vin in 0 pwl 0 {in_v} {(t0_ns+lead_ns)*1n} {in_v} {(t0_ns+lead_ns+rise_ns)*1n} {in_v-sense*step_v}
vload out load 0
cl load 0 2p

* same gate without a step, the baseline and the pedestal
xbase in_base out_base ref rst gate ibias_base vdd_base vss integrator
vin_base in_base 0 {in_v}
cl_base out_base 0 2p

* a tenth of the step, for linearity
xsmall in_small out_small ref rst gate ibias_small vdd_small vss integrator
vin_small in_small 0 pwl 0 {in_v} {(t0_ns+lead_ns)*1n} {in_v} {(t0_ns+lead_ns+rise_ns)*1n} {in_v-sense*small_v}
cl_small out_small 0 2p

* gate held closed; probe steps at the rest level and swing_v away from it
* give the open-loop gain from the settled output and inverting node 16 us
* after each step, once the class AB bias has settled. The source is written
* again after op, because its levels follow C1/C2 as read from the netlist.
.param ta1_ns={t0_ns+settle_ns} ta2_ns={t0_ns+2*settle_ns} ta3_ns={t0_ns+3*settle_ns}
xgain in_gain out_gain ref rst gate_hold ibias_gain vdd_gain vss integrator
vin_gain in_gain 0 pwl 0 {in_v} 1 {in_v}
cl_gain out_gain 0 2p

* constants read back after op
vconst_t0 const_t0 0 {t0_ns}
vconst_lead const_lead 0 {lead_ns}
vconst_rise const_rise 0 {rise_ns}
vconst_window const_window 0 {window_ns}
vconst_settle const_settle 0 {settle_ns}
vconst_step const_step 0 {step_v}
vconst_small const_small 0 {small_v}
vconst_probe const_probe 0 {probe_v}
vconst_swing const_swing 0 {swing_v}
vconst_sense const_sense 0 {sense}
vconst_in const_in 0 {in_v}
vconst_ta1 const_ta1 0 {ta1_ns}
vconst_ta2 const_ta2 0 {ta2_ns}
vconst_ta3 const_ta3 0 {ta3_ns}

* tighten the tolerances, because the gain probe resolves fractions of a microvolt
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
set num_threads=1
echo "integrator_tt: operating point with the reset and gate closed"
op
let idd_ma = -i(vdd)*1e3
let gm_ota_ms = @m.xdut.xmil.msky130_fd_pr__nfet_03v3_nvt[gm]*1e3
let gm_output_ms = (@m.xdut.xmpo.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xmno.msky130_fd_pr__nfet_01v8[gm])*1e3
let ron_gate_ohm = 1/(@m.xdut.xmgn.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xmgp.msky130_fd_pr__pfet_01v8_lvt[gds])
let c1_pf = @c.xdut.xc1.c1[capacitance]*1e12
let rest_v = v(out)
print idd_ma gm_ota_ms gm_output_ms ron_gate_ohm c1_pf rest_v
set idd_ma = $&idd_ma
set gm_ota_ms = $&gm_ota_ms
set gm_output_ms = $&gm_output_ms
set ron_gate_ohm = $&ron_gate_ohm
set c1_pf = $&c1_pf

* rewrite the probe source from C1/C2, two probe_v steps at rest and the rest of swing_v in one
let c1_over_c2 = @c.xdut.xc1.c1[capacitance]/@c.xdut.xc2.c1[capacitance]
let sense = v(const_sense)
let probe_in = sense*v(const_probe)
let big_in = sense*(v(const_swing)/c1_over_c2 - 2*v(const_probe))
let in_0 = v(const_in)
let in_1 = in_0 - probe_in
let in_2 = in_1 - big_in
let in_3 = in_2 - probe_in
let step_1 = v(const_ta1)*1e-9
let step_2 = v(const_ta2)*1e-9
let step_3 = v(const_ta3)*1e-9
let step_1_end = step_1 + 1e-9
let step_2_end = step_2 + 1e-9
let step_3_end = step_3 + 1e-9
set sense = $&sense
alter @vin_gain[pwl] = [ 0 $&in_0 $&step_1 $&in_0 $&step_1_end $&in_1 $&step_2 $&in_1 $&step_2_end $&in_2 $&step_3 $&in_2 $&step_3_end $&in_3 ]

* times and levels for the measurements
let t0 = v(const_t0)*1e-9
let t_step = t0 + v(const_lead)*1e-9
let t_middle = t_step + v(const_rise)*0.5e-9
let t_open = t_step + v(const_window)*1e-9
let settle = v(const_settle)*1e-9
let t_after = t_open + 1e-6
let t_held = t_after + 2e-6
let ta0 = t0 + settle - 1e-9
let ta1 = t0 + 2*settle - 1e-9
let ta2 = t0 + 3*settle - 1e-9
let ta3 = t0 + 4*settle - 1e-9
let t_stop = t0 + 4*settle
set step = $&v(const_step)
set small = $&v(const_small)
set t_step = $&t_step
set t_middle = $&t_middle
set t_open = $&t_open
set t_after = $&t_after
set t_held = $&t_held
set ta0 = $&ta0
set ta1 = $&ta1
set ta2 = $&ta2
set ta3 = $&ta3
set t_stop = $&t_stop

echo "integrator_tt: transient to $t_stop s"
save out out_base out_small out_gain ref xgain.inv xdut.inv i(vdd) i(vload) @m.xdut.xmpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmno.msky130_fd_pr__nfet_01v8[id]
tran 10n $t_stop 0 50n

* open-loop gain from the settled probe steps
* meas keeps seven digits, so the inverting node is taken against ref
let error = v(xgain.inv) - v(ref)
meas tran out_a0 find v(out_gain) at=$ta0
meas tran inv_a0 find error at=$ta0
meas tran out_a1 find v(out_gain) at=$ta1
meas tran inv_a1 find error at=$ta1
meas tran out_a2 find v(out_gain) at=$ta2
meas tran inv_a2 find error at=$ta2
meas tran out_a3 find v(out_gain) at=$ta3
meas tran inv_a3 find error at=$ta3
let a0 = -(out_a1 - out_a0)/(inv_a1 - inv_a0)
let a0_high = -(out_a3 - out_a2)/(inv_a3 - inv_a2)
let high_v = $sense*(out_a3 - out_a0)

* step response against the baseline, C1/C2 read from the capacitors
let c1_over_c2 = @c.xdut.xc1.c1[capacitance]/@c.xdut.xc2.c1[capacitance]
let signal = $sense*(v(out) - v(out_base))
let signal_small = $sense*(v(out_small) - v(out_base))
meas tran signal_end find signal at=$t_open
meas tran small_end find signal_small at=$t_open
let gain_ratio = signal_end/(c1_over_c2*$step)
let gain_ratio_small = small_end/(c1_over_c2*$small)
let target = 0.632*c1_over_c2*$step
let target_small = 0.632*c1_over_c2*$small
set target = $&target
set target_small = $&target_small
* take tau from the middle of the ramp, where a step of the same charge would be
meas tran t_cross when signal=$target rise=1 from=$t_step
meas tran t_small when signal_small=$target_small rise=1 from=$t_step
let tau_ns = (t_cross - $t_middle)*1e9
let tau_small_ns = (t_small - $t_middle)*1e9
let dip = $sense*(v(ref) - v(xdut.inv))
meas tran dip_peak max dip from=$t_step to=$t_open
let error_peak_mv = dip_peak*1e3
let supply = -i(vdd)
let drive = $sense*(@m.xdut.xmpo.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xmno.msky130_fd_pr__nfet_01v8[id])
let load = $sense*i(vload)
meas tran supply_peak max supply from=$t_step to=$t_open
meas tran drive_peak max drive from=$t_step to=$t_open
meas tran load_peak max load from=$t_step to=$t_open
let peak_ma = supply_peak*1e3
let peak_out_ma = drive_peak*1e3
let peak_load_ma = load_peak*1e3

* pedestal from the baseline, droop of the held output from 1 us to 3 us after the gate opens
meas tran base_before find v(out_base) at=$t_open
meas tran base_after find v(out_base) at=$t_after
meas tran held_start find v(out) at=$t_after
meas tran held_end find v(out) at=$t_held
let pedestal_mv = (base_after - base_before)*1e3
let droop_mv = (held_end - held_start)*1e3

* recovery from Cc_hold's return, against the output at the end of the droop
let held_error = abs(v(out) - held_end)
meas tran recovered when held_error=0.5e-3 fall=last from=$t_open to=$t_held
let recovery_ns = (recovered - $t_open)*1e9
let inv_offset = v(xdut.inv) - v(ref)
meas tran inv_low min inv_offset from=$t_open to=$t_held
meas tran inv_high max inv_offset from=$t_open to=$t_held
let kick_low_mv = inv_low*1e3
let kick_high_mv = inv_high*1e3

echo "integrator_tt: results"
echo "idd_ma = $idd_ma"
echo "gm_ota_ms = $gm_ota_ms"
echo "gm_output_ms = $gm_output_ms"
echo "ron_gate_ohm = $ron_gate_ohm"
echo "c1_pf = $c1_pf"
* print the figures one a line, so that a failed measurement leaves the others readable
foreach figure a0 a0_high high_v c1_over_c2 tau_ns gain_ratio tau_small_ns gain_ratio_small error_peak_mv peak_ma peak_out_ma peak_load_ma droop_mv pedestal_mv recovery_ns kick_low_mv kick_high_mv
  print $figure
end
.endc
.end

* gain8 at tt: operating point, open-loop gain, closed-loop step and output resistance
* Every instance's x8 trim is at code 8, near the middle of its range.
* The test prepends the kit's .lib and the .include of the gain8 netlist. Vectors named
* *_m are the measures; each figure is printed once as `name = value`.
.param vdd=1.8 ibias_ua=10.9 vin_rest=1.3 step_v=-0.04 swing_v=0.35
.param gain=8 cload_pf=12 rload_kohm=5
.param t_release=0.5u t_step=1u t_end=3u

* the cell: a supply of its own, reset high until t_release, bias current from outside
vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
vbias bias_supply 0 {vdd}
iref bias_supply ibias {ibias_ua*1u}

* input from an ideal source standing for the csa output, stepped by step_v at t_step
vin in 0 dc {vin_rest} pwl(0 {vin_rest} {t_step} {vin_rest} {t_step+0.1n} {vin_rest+step_v})
xdut in out rst vdd vss vss vss ibias vdd vss gain8

* load standing for the x8 integrator's input branch
cload out load_mid {cload_pf*1p}
rload load_mid ground_x {rload_kohm*1k}
vground_x ground_x 0 0.9

* open-loop gain: the loop opened at ac and closed at dc by a huge inductor from the
* output, less a shift, to the virtual-ground node (xa0.vg, as ngspice names the node
* inside the instance), with the reset open and the input driven at ac through Cin.
* The gain is |v(out)/v(vg)| at 1 Hz, below the output pole, with the same load. The
* shift is 0 at the reset level (xa0) and swing_v up the swing (xsw).
vdd_aux vdd_aux 0 {vdd}
iref_a0 bias_supply ibias_a0 {ibias_ua*1u}
vin_a0 in_a0 0 dc {vin_rest} ac 1
xa0 in_a0 out_a0 vss vdd_aux vss vss vss ibias_a0 vdd_aux vss gain8
la0 out_a0 xa0.vg 1e12
cload_a0 out_a0 load_a0 {cload_pf*1p}
rload_a0 load_a0 ground_x {rload_kohm*1k}

iref_sw bias_supply ibias_sw {ibias_ua*1u}
vin_sw in_sw 0 dc {vin_rest} ac 1
xsw in_sw out_sw vss vdd_aux vss vss vss ibias_sw vdd_aux vss gain8
lsw out_sw fb_sw 1e12
vshift_sw fb_sw xsw.vg dc {swing_v}
cload_sw out_sw load_sw {cload_pf*1p}
rload_sw load_sw ground_x {rload_kohm*1k}

* closed-loop output resistance: the loop closed at dc through a huge inductor from
* the output to xro.vg and at ac through Cfb, the reset open, a test current into
* the output with no load (the cell's own Ro8)
iref_ro bias_supply ibias_ro {ibias_ua*1u}
vin_ro in_ro 0 dc {vin_rest}
xro in_ro out_ro vss vdd_aux vss vss vss ibias_ro vdd_aux vss gain8
lro out_ro xro.vg 1e12
iout_ro 0 out_ro dc 0 ac 1

* constants read back after op
vconst_step const_step 0 {step_v}
vconst_tstep const_tstep 0 {t_step}
vconst_tend const_tend 0 {t_end}
vconst_gain const_gain 0 {gain}

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
let gm_in_ms = @m.xdut.xmin.msky130_fd_pr__nfet_01v8[gm]*1e3
let id_in_ma = @m.xdut.xmin.msky130_fd_pr__nfet_01v8[id]*1e3
let gm_id = gm_in_ms/id_in_ma
let cgg_in_pf = @m.xdut.xmin.msky130_fd_pr__nfet_01v8[cgg]*1e12
let reset_v = v(out)
let fold_v = v(xdut.fold)
let swing_out_v = v(out_sw) - v(out_a0)
let step_v = v(const_step)
let t_step = v(const_tstep)
let t_before = v(const_tstep) - 10n
let t_end = v(const_tend)
let gain_value = v(const_gain)
print idd_ma gm_in_ms id_in_ma gm_id cgg_in_pf reset_v fold_v swing_out_v
set step_v = $&step_v
set t_step = $&t_step
set t_before = $&t_before
set t_end = $&t_end
set gain_value = $&gain_value
let gm_in = gm_in_ms*1e-3
set gm_in = $&gm_in

* open-loop gain at 1 Hz; output resistance at 1 MHz
ac dec 10 1 10meg
let a0_curve = abs(v(out_a0)/v(xa0.vg))
meas ac a0_m find a0_curve at=1
let sw_curve = abs(v(out_sw)/v(xsw.vg))
meas ac a0_swing_m find sw_curve at=1
let ro_curve = abs(v(out_ro))
meas ac ro_m find ro_curve at=1e6
let a0 = a0_m
let a0_db = 20*log10(a0)
let a0_swing = a0_swing_m
let a0_swing_db = 20*log10(a0_swing)
let ro_closed_ohm = ro_m
let noise_gain = ro_closed_ohm*$gm_in
let gain_expected = -$gain_value/(1 + noise_gain/a0)
print a0 a0_db a0_swing a0_swing_db ro_closed_ohm noise_gain gain_expected

* step with the reset open: the output step, and the time from the step to 63 % of it
* the huge inductors' loops stop the first time step unless each node has
* a 1e15 ohm path to ground
option rshunt=1e15
tran 0.2n $t_end 0 5n
meas tran out_before_m find v(out) at=$t_before
meas tran out_after_m find v(out) at=$t_end
let out_step = out_after_m - out_before_m
let gain_closed = out_step/$step_v
let out_63 = out_before_m + 0.632*out_step
set out_63 = $&out_63
meas tran t63_m when v(out)=$out_63 rise=1 from=$t_step
let tau_ns = (t63_m - $t_step)*1e9
* the slow tail after the fast part, (Ro8 + R load) C load, from 100 to 300 ns after the step
let t_tail1 = $t_step + 100n
let t_tail2 = $t_step + 300n
set t_tail1 = $&t_tail1
set t_tail2 = $&t_tail2
meas tran tail1_m find v(out) at=$t_tail1
meas tran tail2_m find v(out) at=$t_tail2
let tail_tau_ns = 200/ln((out_after_m - tail1_m)/(out_after_m - tail2_m))
print out_step gain_closed tau_ns tail_tau_ns
.endc
.end

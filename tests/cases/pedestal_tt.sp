* integrator pedestal at tt
.param vdd=1.8 ibias_ua=10.9 ref_v=0.5 in_v=1.3 t0_ns=300 lead_ns=20 window_ns=200 hold_ns=3000

* supplies, bias current from outside
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 {ref_v}
vbias bias_supply 0 {vdd}
iref bias_supply ibias {ibias_ua*1u}

* reset released at t0, gate opened after the window
vrst rst 0 pwl 0 {vdd} {t0_ns*1n} {vdd} {t0_ns*1n+1n} 0
vgate gate 0 pwl 0 {vdd} {(t0_ns+lead_ns+window_ns)*1n} {vdd} {(t0_ns+lead_ns+window_ns)*1n+1n} 0

* integrator with its input at rest
xdut in out ref rst gate ibias vdd vss integrator
vin in 0 {in_v}
cl out 0 2p

* constants read back after op
vconst_t0 const_t0 0 {t0_ns}
vconst_lead const_lead 0 {lead_ns}
vconst_window const_window 0 {window_ns}
vconst_hold const_hold 0 {hold_ns}

* tighten the tolerances, because the default reltol moves the pedestal by 0.6 mV
* step the sources rather than gmin for the operating point, because gmin
* stepping left the OTA railed in a false solution for some mismatch draws
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 gminsteps=0

.control
set num_threads=1
echo "pedestal_tt: operating point with the reset and gate closed"
op

* set the read times
let t0 = v(const_t0)*1e-9
let t_offset = t0 - 1e-9
let t_open = t0 + (v(const_lead) + v(const_window))*1e-9
let t_held = t_open + v(const_hold)*1e-9
let t_stop = t_held + 200e-9
set t_offset = $&t_offset
set t_held = $&t_held
set t_stop = $&t_stop

echo "pedestal_tt: transient to $t_stop s"
save out ref
tran 10n $t_stop 0 20n

* read out - ref before the reset opens and at the end of the hold
let difference = v(out) - v(ref)
meas tran offset_v find difference at=$t_offset
meas tran pedestal_v find difference at=$t_held
let offset_mv = offset_v*1e3
let pedestal_mv = pedestal_v*1e3

echo "pedestal_tt: results"
print offset_mv
print pedestal_mv
.endc
.end

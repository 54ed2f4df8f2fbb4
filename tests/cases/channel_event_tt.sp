* channel at tt: one event through reset, window, gate and hold
* The test prepends the kit's .lib and the .include of every cell. rst_csa
* opens at 0.5 us, rst_int at 1.0 us and the gate at 1.2 us, ending the 200 ns
* window; the outputs are read at 3.4 us, 2.2 us into the hold. Codes: gain trim
* 0, x8 trim 8 and both pedestal DACs 16.
.param vdd=1.8 iref_ua=10 charge_pc=1 pulse_v=0.5

* supplies, iref from a supply of its own
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias_supply 0 {vdd}
vcode code 0 {vdd}
iref_event bias_supply iref_event {iref_ua*1u}
iref_pulse bias_supply iref_pulse {iref_ua*1u}
iref_base bias_supply iref_base {iref_ua*1u}

* reset, window and gate, shared by the three channels
vrst_csa rst_csa 0 pwl 0 {vdd} 0.5u {vdd} 0.501u 0
vrst_int rst_int 0 pwl 0 {vdd} 1.0u {vdd} 1.001u 0
vgate gate 0 pwl 0 {vdd} 1.2u {vdd} 1.201u 0

* a detector charge of holes into in as the window opens
iq 0 in_event pulse 0 {charge_pc*1e-12/5n} 1.0u 1n 1n 4n 1
xevent in_event vdd vss iref_event rst_csa rst_int gate vss vss vss vss vss vss code vss vss vss code vss vss vss vss code vss vss vss vss event_x1 event_x8 channel
cd_event in_event 0 100p
cl_event_x1 event_x1 0 2p
cl_event_x8 event_x8 0 2p

* the test pulse through Cinj as the window opens
vtp tp 0 pwl 0 0 1.0u 0 1.001u {pulse_v}
xpulse in_pulse vdd vss iref_pulse rst_csa rst_int gate tp code vss vss vss vss code vss vss vss code vss vss vss vss code vss vss vss vss pulse_x1 pulse_x8 channel
cd_pulse in_pulse 0 100p
cl_pulse_x1 pulse_x1 0 2p
cl_pulse_x8 pulse_x8 0 2p

* no charge, the baseline
xbase in_base vdd vss iref_base rst_csa rst_int gate vss vss vss vss vss vss code vss vss vss code vss vss vss vss code vss vss vss vss base_x1 base_x8 channel
cd_base in_base 0 100p
cl_base_x1 base_x1 0 2p
cl_base_x8 base_x8 0 2p

.control
set num_threads=1
echo "channel_event_tt: transient to 3.5 us"
save event_x1 event_x8 pulse_x1 pulse_x8 base_x1 base_x8 xbase.ref_x1 xbase.ref_x8
tran 2n 3.5u 0 10n
meas tran event_x1_v find v(event_x1) at=3.4u
meas tran event_x8_v find v(event_x8) at=3.4u
meas tran pulse_x1_v find v(pulse_x1) at=3.4u
meas tran pulse_x8_v find v(pulse_x8) at=3.4u
meas tran base_x1_v find v(base_x1) at=3.4u
meas tran base_x8_v find v(base_x8) at=3.4u
meas tran ref_x1_v find v(xbase.ref_x1) at=3.4u
meas tran ref_x8_v find v(xbase.ref_x8) at=3.4u
let gain_x1_v_pc = (event_x1_v - base_x1_v)
let gain_x8_v_pc = (event_x8_v - base_x8_v)
let pulse_x1_mv = (pulse_x1_v - base_x1_v)*1e3
let pedestal_x1_mv = (base_x1_v - ref_x1_v)*1e3
let pedestal_x8_mv = (base_x8_v - ref_x8_v)*1e3
echo "channel_event_tt: results"
print gain_x1_v_pc
print gain_x8_v_pc
print pulse_x1_mv
print pedestal_x1_mv
print pedestal_x8_mv
.endc
.end

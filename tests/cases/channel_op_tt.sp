* channel at tt: operating point with the resets and the gate closed
* The test prepends the kit's .lib and the .include of every cell. Codes: gain
* trim 0, x8 trim 8 and both pedestal DACs 16; names ending in _high are for
* iref 3 % above iref_ua.
.param vdd=1.8 iref_ua=10 high=1.03

* supplies, iref from a supply of its own
vdd vdd 0 {vdd}
vdd_high vdd_high 0 {vdd}
vss vss 0 0
vbias bias_supply 0 {vdd}
iref bias_supply iref {iref_ua*1u}
iref_high bias_supply iref_high {iref_ua*high*1u}
vcode code 0 {vdd}

* the channel at iref with Cd and the loads
xdut in vdd vss iref code code code vss vss vss vss vss vss code vss vss vss code vss vss vss vss code vss vss vss vss out_x1 out_x8 channel
cd in 0 100p
cl_x1 out_x1 0 2p
cl_x8 out_x8 0 2p

* the same at iref 3 % high
xhigh in_high vdd_high vss iref_high code code code vss vss vss vss vss vss code vss vss vss code vss vss vss vss code vss vss vss vss out_x1_high out_x8_high channel
cd_high in_high 0 100p
cl_x1_high out_x1_high 0 2p
cl_x8_high out_x8_high 0 2p

.control
set num_threads=1
echo "channel_op_tt: operating point"
op
let idd_ma = -i(vdd)*1e3
let idd_high_ma = -i(vdd_high)*1e3
let reset_v = v(xdut.csa_out)
let gain8_rest_v = v(xdut.gain8_out)
let ref_x1_v = v(xdut.ref_x1)
let ref_x8_v = v(xdut.ref_x8)
let rest_x1_v = v(out_x1)
let rest_x8_v = v(out_x8)
let iref_pin_v = v(iref)
echo "channel_op_tt: results"
print idd_ma
print idd_high_ma
print reset_v
print gain8_rest_v
print ref_x1_v
print ref_x8_v
print rest_x1_v
print rest_x8_v
print iref_pin_v
.endc
.end

* gain trim bank at tt: capacitance from in to out at codes 0, 1, 2, 4, 8 and 15
* Each bank's out has a source of its own, whose current is read, so the
* capacitance of in to ground is left out.
.param vdd=1.8 in_v=1.3 out_v=1.0

* supplies; in at the csa input level with the ripple, out at ac ground
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vin in 0 dc {in_v} ac 1

* code 0
vout0 out0 0 {out_v}
xbank0 in out0 vss vss vss vss vdd vss gain_trim

* code 1
vout1 out1 0 {out_v}
xbank1 in out1 vss vss vss high vdd vss gain_trim

* code 2
vout2 out2 0 {out_v}
xbank2 in out2 vss vss high vss vdd vss gain_trim

* code 4
vout4 out4 0 {out_v}
xbank4 in out4 vss high vss vss vdd vss gain_trim

* code 8
vout8 out8 0 {out_v}
xbank8 in out8 high vss vss vss vdd vss gain_trim

* code 15
vout15 out15 0 {out_v}
xbank15 in out15 high high high high vdd vss gain_trim

.control
set num_threads=1
echo "gain_trim_tt: ac at 1 MHz"
ac lin 1 1meg 1meg
let c0_pf = imag(i(vout0))/(2*pi*1e6)*1e12
let c1_pf = imag(i(vout1))/(2*pi*1e6)*1e12
let c2_pf = imag(i(vout2))/(2*pi*1e6)*1e12
let c4_pf = imag(i(vout4))/(2*pi*1e6)*1e12
let c8_pf = imag(i(vout8))/(2*pi*1e6)*1e12
let c15_pf = imag(i(vout15))/(2*pi*1e6)*1e12
echo "gain_trim_tt: results"
print c0_pf
print c1_pf
print c2_pf
print c4_pf
print c8_pf
print c15_pf
.endc
.end

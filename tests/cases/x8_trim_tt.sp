* gain8's x8 trim at tt: capacitance into in with the reset closed, at codes 0, 1, 2, 4, 8 and 15
* With the reset closed the virtual ground holds vg within about 1/gm8 of ground at ac, so
* the current into in at 1 MHz gives Cin and the trim at each code.
.param vdd=1.8 ibias_ua=10.9 in_v=1.3

* supplies and the bias currents from outside
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vbias bias_supply 0 {vdd}

* code 0
iref0 bias_supply ibias0 {ibias_ua*1u}
vin0 in0 0 dc {in_v} ac 1
x0 in0 out0 high vss vss vss vss ibias0 vdd vss gain8

* code 1
iref1 bias_supply ibias1 {ibias_ua*1u}
vin1 in1 0 dc {in_v} ac 1
x1 in1 out1 high vss vss vss high ibias1 vdd vss gain8

* code 2
iref2 bias_supply ibias2 {ibias_ua*1u}
vin2 in2 0 dc {in_v} ac 1
x2 in2 out2 high vss vss high vss ibias2 vdd vss gain8

* code 4
iref4 bias_supply ibias4 {ibias_ua*1u}
vin4 in4 0 dc {in_v} ac 1
x4 in4 out4 high vss high vss vss ibias4 vdd vss gain8

* code 8
iref8 bias_supply ibias8 {ibias_ua*1u}
vin8 in8 0 dc {in_v} ac 1
x8 in8 out8 high high vss vss vss ibias8 vdd vss gain8

* code 15
iref15 bias_supply ibias15 {ibias_ua*1u}
vin15 in15 0 dc {in_v} ac 1
x15 in15 out15 high high high high high ibias15 vdd vss gain8

.control
set num_threads=1
echo "x8_trim_tt: ac at 1 MHz with the reset closed"
ac lin 1 1meg 1meg
let c0_pf = -imag(i(vin0))/(2*pi*1e6)*1e12
let c1_pf = -imag(i(vin1))/(2*pi*1e6)*1e12
let c2_pf = -imag(i(vin2))/(2*pi*1e6)*1e12
let c4_pf = -imag(i(vin4))/(2*pi*1e6)*1e12
let c8_pf = -imag(i(vin8))/(2*pi*1e6)*1e12
let c15_pf = -imag(i(vin15))/(2*pi*1e6)*1e12
echo "x8_trim_tt: results"
print c0_pf
print c1_pf
print c2_pf
print c4_pf
print c8_pf
print c15_pf
.endc
.end

* gain trim bank at tt: capacitance from in to out at codes 0, 1, 2, 4, 8 and 15
.param vdd=1.8 in_v=1.3 out_v=1.0

* supplies; in at the csa input level, out at ac ground
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vout out 0 {out_v}

* code 0
vin0 in0 0 dc {in_v} ac 1
xbank0 in0 out vss vss vss vss vdd vss gain_trim

* code 1
vin1 in1 0 dc {in_v} ac 1
xbank1 in1 out vss vss vss high vdd vss gain_trim

* code 2
vin2 in2 0 dc {in_v} ac 1
xbank2 in2 out vss vss high vss vdd vss gain_trim

* code 4
vin4 in4 0 dc {in_v} ac 1
xbank4 in4 out vss high vss vss vdd vss gain_trim

* code 8
vin8 in8 0 dc {in_v} ac 1
xbank8 in8 out high vss vss vss vdd vss gain_trim

* code 15
vin15 in15 0 dc {in_v} ac 1
xbank15 in15 out high high high high vdd vss gain_trim

.control
set num_threads=1
echo "gain_trim_tt: ac at 1 MHz"
ac lin 1 1meg 1meg
let c0_pf = -imag(i(vin0))/(2*pi*1e6)*1e12
let c1_pf = -imag(i(vin1))/(2*pi*1e6)*1e12
let c2_pf = -imag(i(vin2))/(2*pi*1e6)*1e12
let c4_pf = -imag(i(vin4))/(2*pi*1e6)*1e12
let c8_pf = -imag(i(vin8))/(2*pi*1e6)*1e12
let c15_pf = -imag(i(vin15))/(2*pi*1e6)*1e12
echo "gain_trim_tt: results"
print c0_pf
print c1_pf
print c2_pf
print c4_pf
print c8_pf
print c15_pf
.endc
.end

* calibration injection at tt: charge into a held input for a pulse, enabled and not
.param vdd=1.8 in_v=1.3 pulse_v=0.5

* supplies; the input held by a source, as the csa's virtual ground holds it
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}

* enabled: the pulse steps from 0 to pulse_v at 100 ns
vin_on in_on 0 {in_v}
vpulse_on pulse_on 0 pwl 0 0 100n 0 101n {pulse_v}
xon in_on pulse_on high vdd vss cal_inj

* disabled: the same pulse, cal_en low
vin_off in_off 0 {in_v}
vpulse_off pulse_off 0 pwl 0 0 100n 0 101n {pulse_v}
xoff in_off pulse_off vss vdd vss cal_inj

.control
set num_threads=1
echo "cal_inj_tt: transient"
tran 0.1n 300n
meas tran q_on integ i(vin_on) from=90n to=300n
meas tran q_off integ i(vin_off) from=90n to=300n
let charge_pc = abs(q_on)*1e12
let charge_off_pc = abs(q_off)*1e12
echo "cal_inj_tt: results"
print charge_pc charge_off_pc
.endc
.end

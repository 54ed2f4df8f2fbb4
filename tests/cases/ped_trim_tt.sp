* pedestal DAC at tt: reference at codes 0, 1, 16 and 31, string current and noise
* The density is taken at 1 Hz, far below the filter, and the total from 1 Hz to 100 MHz.
.param vdd=1.8

* supplies, one for the middle code so that its current shows alone
vdd vdd 0 {vdd}
vdd_middle vdd_middle 0 dc {vdd} ac 1
vss vss 0 0
vhigh high 0 {vdd}
vhigh_middle high_middle 0 {vdd}

* codes
xcode0 ref0 vss vss vss vss vss vdd vss ped_trim
xcode1 ref1 vss vss vss vss high vdd vss ped_trim
xcode16 ref16 high_middle vss vss vss vss vdd_middle vss ped_trim
xcode31 ref31 high high high high high vdd vss ped_trim

.control
set num_threads=1
echo "ped_trim_tt: operating point"
op
let ref_code_0_v = v(ref0)
let ref_code_1_v = v(ref1)
let ref_code_16_v = v(ref16)
let ref_code_31_v = v(ref31)
let lsb_mv = (v(ref31) - v(ref0))/31*1e3
let current_ua = -i(vdd_middle)*1e6
echo "ped_trim_tt: operating point results"
print ref_code_0_v
print ref_code_1_v
print ref_code_16_v
print ref_code_31_v
print lsb_mv
print current_ua
echo "ped_trim_tt: noise at the middle code from 1 Hz to 100 MHz"
noise v(ref16) vdd_middle dec 20 1 100meg
setplot noise1
let density = onoise_spectrum
let density_nv = density[0]*1e9
let power = integ(onoise_spectrum^2)
let noise_total_uv = sqrt(power[length(power)-1])*1e6
echo "ped_trim_tt: noise results"
print noise_total_uv
print density_nv
.endc
.end

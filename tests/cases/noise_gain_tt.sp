* channel charge gain, from .ac and from a transient
* The noise bench's channel (benches/noise.sp: resets open, gate closed, iref
* 3 % low, dc paths across the resets) with a charge of 0.1 pC into in. The
* test prepends the kit's .lib and the .include of every cell; it reads the
* .ac from gain.txt and the transient's figures from the log.
.param vdd=1.8 iref_ua=10 iref_low=0.97 cd_pf=100 load_pf=2

* supplies, iref from a supply of its own, codes high at vdd
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias_supply 0 {vdd}
iref bias_supply iref {iref_ua*iref_low*1u}
vcode code 0 {vdd}

* resets open, gate closed, test pulse and injection off
vrst_csa rst_csa 0 0
vrst_int rst_int 0 0
vgate gate 0 {vdd}
xdut in vdd vss iref rst_csa rst_int gate vss vss vss code code vss code vss vss vss code vss vss vss vss code vss vss vss vss out_x1 out_x8 channel

* detector, test charge and loads
cd in 0 {cd_pf*1p}
iin 0 in dc 0 ac 1
iq 0 in pulse 0 {0.1p/5n} 10n 1n 1n 4n 1
cl_x1 out_x1 0 {load_pf*1p}
cl_x8 out_x8 0 {load_pf*1p}

* dc paths across each reset, noiseless, far below the band (poles under 5 kHz)
rdc_csa xdut.csa_out in 1e9 noisy=0
rdc_gain8 xdut.gain8_out xdut.xgain8.vg 1e9 noisy=0
rdc_x1 out_x1 xdut.xint_x1.inv 1e8 noisy=0
rdc_x8 out_x8 xdut.xint_x8.inv 1e8 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "noise_gain_tt: charge gain by .ac"
ac dec 50 100 1g
let re_x1 = real(v(out_x1) - v(xdut.xint_x1.inv))
let im_x1 = imag(v(out_x1) - v(xdut.xint_x1.inv))
let re_x8 = real(v(out_x8) - v(xdut.xint_x8.inv))
let im_x8 = imag(v(out_x8) - v(xdut.xint_x8.inv))
wrdata gain.txt re_x1 im_x1 re_x8 im_x8
echo "noise_gain_tt: transient of 0.1 pC"
tran 0.5n 1.013u 0 1n
let c2_x8 = v(out_x8) - v(xdut.xint_x8.inv)
let c2_x1 = v(out_x1) - v(xdut.xint_x1.inv)
meas tran x8_start find c2_x8 at=13n
meas tran x8_window find c2_x8 at=213n
meas tran x8_late find c2_x8 at=1.013u
meas tran x1_start find c2_x1 at=13n
meas tran x1_window find c2_x1 at=213n
meas tran x1_late find c2_x1 at=1.013u
let gain_x8_v_pc = abs(x8_window - x8_start)/0.1
let late_x8_v_pc = abs(x8_late - x8_start)/0.1
let gain_x1_v_pc = abs(x1_window - x1_start)/0.1
let late_x1_v_pc = abs(x1_late - x1_start)/0.1
let x8_level = x8_start + 0.632*(x8_late - x8_start)
meas tran t63_x8_s when c2_x8=x8_level cross=1
let t63_x8_ns = (t63_x8_s - 13n)*1e9
echo "noise_gain_tt: results"
print gain_x8_v_pc late_x8_v_pc gain_x1_v_pc late_x1_v_pc t63_x8_ns
.endc
.end

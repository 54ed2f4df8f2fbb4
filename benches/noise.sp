* channel noise at both outputs
* Resets open, gate closed, iref 3 % low. Codes: gain trim 6 (the sizer's
* calibration code at tt), x8 trim 8 and both pedestal DACs 16. Each
* output is read across its C2, whose charge is what the hold keeps. The
* deck writes the charge gain and the noise densities; benches/noise_enc.tcl
* weights them by the window and prints the figures.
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
echo "noise: operating point"
* give every node 1e15 ohm to ground: without it the operating point's gmin
* stepping at tt passes through a state where a resistor body takes the root
* of a negative number, which ngspice reports as an error
option rshunt=1e15
op
let idd_ma = -i(vdd)*1e3
let csa_v = v(xdut.csa_out)
let gain8_v = v(xdut.gain8_out)
let dc_path_csa_mv = (v(xdut.csa_out) - v(in))*1e3
let dc_path_gain8_mv = (v(xdut.gain8_out) - v(xdut.xgain8.vg))*1e3
let dc_path_x1_mv = (v(out_x1) - v(xdut.xint_x1.inv))*1e3
let dc_path_x8_mv = (v(out_x8) - v(xdut.xint_x8.inv))*1e3
print idd_ma csa_v gain8_v dc_path_csa_mv dc_path_gain8_mv dc_path_x1_mv dc_path_x8_mv

echo "noise: charge gain"
ac dec 50 100 1g
let re_x1 = real(v(out_x1) - v(xdut.xint_x1.inv))
let im_x1 = imag(v(out_x1) - v(xdut.xint_x1.inv))
let re_x8 = real(v(out_x8) - v(xdut.xint_x8.inv))
let im_x8 = imag(v(out_x8) - v(xdut.xint_x8.inv))
let re_csa = real(v(xdut.csa_out))
let im_csa = imag(v(xdut.csa_out))
let re_gain8 = real(v(xdut.gain8_out))
let im_gain8 = imag(v(xdut.gain8_out))
wrdata gain.txt re_x1 im_x1 re_x8 im_x8 re_csa im_csa re_gain8 im_gain8

echo "noise: densities across C2 of x8"
noise v(out_x8, xdut.xint_x8.inv) iin dec 50 100 1g 1
setplot noise1
wrdata noise_x8.txt all

echo "noise: densities across C2 of x1"
noise v(out_x1, xdut.xint_x1.inv) iin dec 50 100 1g 1
setplot noise3
wrdata noise_x1.txt all
echo "noise: tables written"
.endc
.end

* channel supply rejection at 1 MHz
* The channel as during the window (resets open, gate closed), held at its
* operating point by the noise bench's noiseless dc paths across each reset.
* A 1 V ac ripple on vdd; each output's ripple is read across its C2, the
* charge that the hold keeps, and psrr_x8_db is 20 log10 of the supply's
* ripple over the x8 output's at 1 MHz. iref and the codes stay clean.
.param vdd=1.8 iref_ua=10 cd_pf=100 load_pf=2
.param gain_code=6 x8_code=8

* supplies, the ripple on vdd alone
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
vbias bias_supply 0 {vdd}
iref bias_supply iref {iref_ua*1u}
vcode code 0 {vdd}

* resets open, gate closed
vrst_csa rst_csa 0 0
vrst_int rst_int 0 0
vgate gate 0 {vdd}
xdut in vdd vss iref rst_csa rst_int gate vss vss gtrim3 gtrim2 gtrim1 gtrim0 x8trim3 x8trim2 x8trim1 x8trim0 code vss vss vss vss code vss vss vss vss out_x1 out_x8 channel
cd in 0 {cd_pf*1p}
cl_x1 out_x1 0 {load_pf*1p}
cl_x8 out_x8 0 {load_pf*1p}

* gain trim and x8 trim codes, each bit at vdd or vss
vgtrim3 gtrim3 0 {vdd*floor(gain_code/8)}
vgtrim2 gtrim2 0 {vdd*(floor(gain_code/4) - 2*floor(gain_code/8))}
vgtrim1 gtrim1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
vgtrim0 gtrim0 0 {vdd*(gain_code - 2*floor(gain_code/2))}
vx8trim3 x8trim3 0 {vdd*floor(x8_code/8)}
vx8trim2 x8trim2 0 {vdd*(floor(x8_code/4) - 2*floor(x8_code/8))}
vx8trim1 x8trim1 0 {vdd*(floor(x8_code/2) - 2*floor(x8_code/4))}
vx8trim0 x8trim0 0 {vdd*(x8_code - 2*floor(x8_code/2))}

* dc paths across each reset, noiseless, far below the band
rdc_csa xdut.csa_out in 1e9 noisy=0
rdc_gain8 xdut.gain8_out xdut.xgain8.vg 1e9 noisy=0
rdc_x1 out_x1 xdut.xint_x1.inv 1e8 noisy=0
rdc_x8 out_x8 xdut.xint_x8.inv 1e8 noisy=0

* solve the operating point by source stepping: gmin stepping at sf, -20 C
* in sign-off's mode takes a resistor body through the root of a negative
* number, which ngspice reports as an error
.option gminsteps=0

.control
set num_threads=1
echo "psrr: ripple at 1 MHz"
ac lin 1 1meg 1meg
let ripple_x8 = abs(v(out_x8) - v(xdut.xint_x8.inv))
let ripple_x1 = abs(v(out_x1) - v(xdut.xint_x1.inv))
let psrr_x8_db = -20*log10(ripple_x8)
let psrr_x1_db = -20*log10(ripple_x1)
print psrr_x8_db psrr_x1_db
.endc
.end

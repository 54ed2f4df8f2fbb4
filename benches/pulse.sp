* channel pulse: deficit and peak currents
* Two channels through one cycle: rst_csa opens at 0.5 us and releases gain8,
* rst_int opens 0.7 us later (5 times the x8 branch's time to 63 % at
* ss_hot, 131 ns) as the charge arrives, and the gate opens at the end of
* the 200 ns window. One channel takes 10 pC (x1 full scale), the other
* 1.25 pC (x8 full scale). Codes: gain trim gain_code (6), x8 trim x8_code
* (8), pedestals 16.
.param vdd=1.8 iref_ua=10 cd_pf=100 load_pf=2
.param gain_code=6 x8_code=8
.param t_release=0.5u t_window=1.2u t_gate=1.4u t_end=1.45u

* supplies, iref from a supply of its own for each channel, pedestal codes high at vdd
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias_supply 0 {vdd}
vcode code 0 {vdd}
iref_full bias_supply iref_full {iref_ua*1u}
iref_eight bias_supply iref_eight {iref_ua*1u}

* gain trim and x8 trim codes, each bit at vdd or vss
vgtrim3 gtrim3 0 {vdd*floor(gain_code/8)}
vgtrim2 gtrim2 0 {vdd*(floor(gain_code/4) - 2*floor(gain_code/8))}
vgtrim1 gtrim1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
vgtrim0 gtrim0 0 {vdd*(gain_code - 2*floor(gain_code/2))}
vx8trim3 x8trim3 0 {vdd*floor(x8_code/8)}
vx8trim2 x8trim2 0 {vdd*(floor(x8_code/4) - 2*floor(x8_code/8))}
vx8trim1 x8trim1 0 {vdd*(floor(x8_code/2) - 2*floor(x8_code/4))}
vx8trim0 x8trim0 0 {vdd*(x8_code - 2*floor(x8_code/2))}

* reset, window and gate
vrst_csa rst_csa 0 pwl 0 {vdd} {t_release} {vdd} {t_release+1n} 0
vrst_int rst_int 0 pwl 0 {vdd} {t_window} {vdd} {t_window+1n} 0
vgate gate 0 pwl 0 {vdd} {t_gate} {vdd} {t_gate+1n} 0

* holes into in as the window opens, in 5 ns
iq_full 0 in_full pulse 0 {10e-12/5n} {t_window} 1n 1n 4n 1
xfull in_full vdd vss iref_full rst_csa rst_int gate vss vss gtrim3 gtrim2 gtrim1 gtrim0 x8trim3 x8trim2 x8trim1 x8trim0 code vss vss vss vss code vss vss vss vss full_x1 full_x8 channel
cd_full in_full 0 {cd_pf*1p}
cl_full_x1 full_x1 0 {load_pf*1p}
cl_full_x8 full_x8 0 {load_pf*1p}

iq_eight 0 in_eight pulse 0 {1.25e-12/5n} {t_window} 1n 1n 4n 1
xeight in_eight vdd vss iref_eight rst_csa rst_int gate vss vss gtrim3 gtrim2 gtrim1 gtrim0 x8trim3 x8trim2 x8trim1 x8trim0 code vss vss vss vss code vss vss vss vss eight_x1 eight_x8 channel
cd_eight in_eight 0 {cd_pf*1p}
cl_eight_x1 eight_x1 0 {load_pf*1p}
cl_eight_x8 eight_x8 0 {load_pf*1p}

* give every node 1e15 ohm to ground, as in the linearity bench: without it
* the operating point's gmin stepping at sf, -20 C in sign-off's mode takes
* a resistor body through the root of a negative number, which ngspice
* reports as an error
.option rshunt=1e15

.control
set num_threads=1
* each OTA's output current is its output pfet's less its output nfet's
save in_full @m.xfull.xint_x1.xmpo.msky130_fd_pr__pfet_01v8[id] @m.xfull.xint_x1.xmno.msky130_fd_pr__nfet_01v8[id]
save @m.xeight.xint_x8.xmpo.msky130_fd_pr__pfet_01v8[id] @m.xeight.xint_x8.xmno.msky130_fd_pr__nfet_01v8[id]
echo "pulse: transient through the window"
tran 1n 1.45u 0 5n
meas tran in_before find v(in_full) at=1.19u
meas tran in_end find v(in_full) at=1.4u
let deficit_pct = abs(in_end - in_before)*100p/10p*100
let out_x1_a = @m.xfull.xint_x1.xmpo.msky130_fd_pr__pfet_01v8[id] - @m.xfull.xint_x1.xmno.msky130_fd_pr__nfet_01v8[id]
let out_x8_a = @m.xeight.xint_x8.xmpo.msky130_fd_pr__pfet_01v8[id] - @m.xeight.xint_x8.xmno.msky130_fd_pr__nfet_01v8[id]
let out_x1_abs = abs(out_x1_a)
let out_x8_abs = abs(out_x8_a)
meas tran peak_x1_a max out_x1_abs from=1.2u to=1.4u
meas tran peak_x8_a max out_x8_abs from=1.2u to=1.4u
let peak_x1_ua = peak_x1_a*1e6
let peak_x8_ua = peak_x8_a*1e6
print deficit_pct peak_x1_ua peak_x8_ua
.endc
.end

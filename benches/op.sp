* channel operating point
* Resets closed and gate closed, as between events, with iref 3 % high (the
* current row). Codes: gain trim gain_code (6), x8 trim x8_code (8) and
* both pedestal DACs 16.
.param vdd=1.8 iref_ua=10 iref_high=1.03 cd_pf=100 load_pf=2
.param gain_code=6 x8_code=8

* supplies, iref from a supply of its own, pedestal codes high at vdd
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias_supply 0 {vdd}
iref bias_supply iref {iref_ua*iref_high*1u}
vcode code 0 {vdd}

* resets and gate closed
vrst_csa rst_csa 0 {vdd}
vrst_int rst_int 0 {vdd}
vgate gate 0 {vdd}
xdut in vdd vss iref rst_csa rst_int gate vss vss gtrim3 gtrim2 gtrim1 gtrim0 x8trim3 x8trim2 x8trim1 x8trim0 code vss vss vss vss code vss vss vss vss out_x1 out_x8 channel

* gain trim and x8 trim codes, each bit at vdd or vss
vgtrim3 gtrim3 0 {vdd*floor(gain_code/8)}
vgtrim2 gtrim2 0 {vdd*(floor(gain_code/4) - 2*floor(gain_code/8))}
vgtrim1 gtrim1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
vgtrim0 gtrim0 0 {vdd*(gain_code - 2*floor(gain_code/2))}
vx8trim3 x8trim3 0 {vdd*floor(x8_code/8)}
vx8trim2 x8trim2 0 {vdd*(floor(x8_code/4) - 2*floor(x8_code/8))}
vx8trim1 x8trim1 0 {vdd*(floor(x8_code/2) - 2*floor(x8_code/4))}
vx8trim0 x8trim0 0 {vdd*(x8_code - 2*floor(x8_code/2))}

* detector and loads
cd in 0 {cd_pf*1p}
cl_x1 out_x1 0 {load_pf*1p}
cl_x8 out_x8 0 {load_pf*1p}

.control
set num_threads=1
echo "op: operating point"
op
let idd_ma = -i(vdd)*1e3
let iref_v = v(iref)
* each line's current in the diode that takes it, by schematic names
let line_csa_ua = @m.xdut.xcsa.xmnb.msky130_fd_pr__nfet_01v8[id]*1e6
let line_gain8_ua = @m.xdut.xgain8.xmnb.msky130_fd_pr__nfet_01v8[id]*1e6
let line_x1_ua = @m.xdut.xint_x1.xmnb.msky130_fd_pr__nfet_01v8[id]*1e6
let line_x8_ua = @m.xdut.xint_x8.xmnb.msky130_fd_pr__nfet_01v8[id]*1e6
let reset_csa_v = v(xdut.csa_out)
let reset_gain8_v = v(xdut.gain8_out)
let reset_x1_v = v(out_x1)
let reset_x8_v = v(out_x8)
let ref_x1_v = v(xdut.ref_x1)
let ref_x8_v = v(xdut.ref_x8)
print idd_ma
print iref_v line_csa_ua line_gain8_ua line_x1_ua line_x8_ua
print reset_csa_v reset_gain8_v reset_x1_v reset_x8_v ref_x1_v ref_x8_v
.endc
.end

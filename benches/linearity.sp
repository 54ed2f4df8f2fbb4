* channel linearity: both outputs against charge, and x8 after over range
* One channel through one cycle a charge: rst_csa opens at 0.5 us and
* releases gain8, rst_int opens 0.7 us later as the charge arrives, the gate
* opens at the end of the 200 ns window, and both outputs are read 2 us into
* the hold. The charges are 0 to 1.25 pC in eighths (x8) and on to 10 pC in
* steps of 1.25 pC (x1). Then 10 pC in a first cycle and 0.625 pC in the
* next, 1 us of reset later, show x8 recovering from over range.
* benches/linearity_inl.tcl fits the points. Codes: gain trim gain_code
* (6), x8 trim x8_code (8), pedestals 16.
.param vdd=1.8 iref_ua=10 cd_pf=100 load_pf=2
.param gain_code=6 x8_code=8
.param charge_pc=0 charge2_pc=0

* supplies, iref from a supply of its own, pedestal codes high at vdd
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias_supply 0 {vdd}
iref bias_supply iref {iref_ua*1u}
vcode code 0 {vdd}

* two cycles of reset, window, gate and hold
vrst_csa rst_csa 0 pwl 0 {vdd} 0.5u {vdd} 0.501u 0 3.45u 0 3.451u {vdd} 4.5u {vdd} 4.501u 0
vrst_int rst_int 0 pwl 0 {vdd} 1.2u {vdd} 1.201u 0 3.45u 0 3.451u {vdd} 5.2u {vdd} 5.201u 0
vgate gate 0 pwl 0 {vdd} 1.4u {vdd} 1.401u 0 3.45u 0 3.451u {vdd} 5.4u {vdd} 5.401u 0

* gain trim and x8 trim codes, each bit at vdd or vss
vgtrim3 gtrim3 0 {vdd*floor(gain_code/8)}
vgtrim2 gtrim2 0 {vdd*(floor(gain_code/4) - 2*floor(gain_code/8))}
vgtrim1 gtrim1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
vgtrim0 gtrim0 0 {vdd*(gain_code - 2*floor(gain_code/2))}
vx8trim3 x8trim3 0 {vdd*floor(x8_code/8)}
vx8trim2 x8trim2 0 {vdd*(floor(x8_code/4) - 2*floor(x8_code/8))}
vx8trim1 x8trim1 0 {vdd*(floor(x8_code/2) - 2*floor(x8_code/4))}
vx8trim0 x8trim0 0 {vdd*(x8_code - 2*floor(x8_code/2))}

* holes into in as each window opens, in 5 ns
iq 0 in pulse 0 {charge_pc*1e-12/5n} 1.2u 1n 1n 4n 1
iq2 0 in pulse 0 {charge2_pc*1e-12/5n} 5.2u 1n 1n 4n 1
xdut in vdd vss iref rst_csa rst_int gate vss vss gtrim3 gtrim2 gtrim1 gtrim0 x8trim3 x8trim2 x8trim1 x8trim0 code vss vss vss vss code vss vss vss vss out_x1 out_x8 channel
cd in 0 {cd_pf*1p}
cl_x1 out_x1 0 {load_pf*1p}
cl_x8 out_x8 0 {load_pf*1p}

* give every node 1e15 ohm to ground, as in the noise bench: without it the
* operating point's gmin stepping at sf_hot takes a resistor body through the
* root of a negative number, which ngspice reports as an error; set here,
* since reset drops an option set in .control
.option rshunt=1e15

.control
set num_threads=1
save out_x1 out_x8
set n = 0
foreach q 0 0.15625 0.3125 0.46875 0.625 0.78125 0.9375 1.09375 1.25 2.5 3.75 5 6.25 7.5 8.75 10
  alterparam charge_pc = $q
  reset
  echo "linearity: $q pC"
  tran 2n 3.45u 0 10n
  meas tran x1_read find v(out_x1) at=3.4u
  meas tran x8_read find v(out_x8) at=3.4u
  set x1_value = $&x1_read
  set x8_value = $&x8_read
  echo "linearity point $n: q_pc $q x1_v $x1_value x8_v $x8_value"
  let next = $n + 1
  set n = $&next
end
alterparam charge_pc = 10
alterparam charge2_pc = 0.625
reset
echo "linearity: 10 pC, then 0.625 pC"
tran 2n 7.45u 0 10n
meas tran x8_first find v(out_x8) at=3.4u
meas tran x8_next find v(out_x8) at=7.4u
set first_value = $&x8_first
set next_value = $&x8_next
echo "linearity over range: q_pc 10 x8_v $first_value next_q_pc 0.625 next_x8_v $next_value"
.endc
.end

* csa operating point, open-loop gain, output room and output resistance
.param cd_pf=100 window_ns=200 window_over_tau=3 q_fs_pc=10
.include $ROOT/benches/csa_sizes.inc
.param vdd=1.8

* supplies, reset open, bias current from outside
vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 0
vbias bias_supply 0 {vdd}
iref bias_supply ibias {ibias_ua*1u}
xdut in out rst ibias vdd vss csa

* close the loop at dc through rf and lf, drive the input at ac through cbig
rf out fb 1meg
lf fb in 1e9
ipull 0 in dc 0
cbig drive in 1
vdrive drive 0 dc 0 ac 1
cd in 0 {cd_pf*1p}

* loads standing for the x1 branch and the input of gain8
c1x1 out x1_node 2.5p
r1x1 x1_node ground_x 26.7k
cin8 out ground_x 4p
vground_x ground_x 0 {vdd/2}

* closed loop for the output resistance: dc through lf, a test current into the output
vdd_cl vdd_cl 0 {vdd}
iref_cl bias_supply ibias_cl {ibias_ua*1u}
xcl in_cl out_cl rst ibias_cl vdd_cl vss csa
lf_cl out_cl in_cl 1e9
cd_cl in_cl 0 {cd_pf*1p}
c1x1_cl out_cl x1_cl 2.5p
r1x1_cl x1_cl ground_x 26.7k
cin8_cl out_cl ground_x 4p
iout_cl 0 out_cl dc 0 ac 1

* one unit of cf, to read the capacitance at this corner
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vunit unit 0 dc 0 ac 1

* constants read back after op
vconst_w0 const_w0 0 {window_over_tau/(window_ns*1n)}
vconst_cd const_cd 0 {cd_pf}
vconst_units const_units 0 {cf_units}
vconst_q const_q 0 {q_fs_pc}

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
let reset_v = v(out)
let w0 = v(const_w0)
let cd_pf = v(const_cd)
let cf_units = v(const_units)
let q_fs_pc = v(const_q)
print idd_ma reset_v
set reset_v = $&reset_v
set w0 = $&w0
set cd_pf = $&cd_pf
set cf_units = $&cf_units
set q_fs_pc = $&q_fs_pc

* open-loop gain, gain-bandwidth product at 1 MHz and cf
ac dec 40 1 1g
let gain = abs(v(out))
let g0 = gain[0]
let gbp_curve = gain*2*pi*frequency
meas ac gbp_rad_s find gbp_curve at=1e6
let rout_curve = abs(v(out_cl))
meas ac rout_cl_ohm find rout_curve at=1e6
let unit_pf = abs(i(vunit))/(2*pi*frequency)*1e12
meas ac cf_unit_pf find unit_pf at=1e6
let cf_pf = cf_unit_pf*$cf_units
let g0_need = 100*$cd_pf/cf_pf
let g0_ratio = g0/g0_need
let gbp_ratio = gbp_rad_s/(10*$w0*$cd_pf/cf_pf)
let fs_swing_v = $q_fs_pc/cf_pf
print cf_pf g0 g0_ratio gbp_rad_s gbp_ratio rout_cl_ohm
set g0_need = $&g0_need
set fs_swing_v = $&fs_swing_v
set cf_pf = $&cf_pf

* pull the output down in 10 mV steps, to where the gain falls below 100 cd/cf
* and at least to the 10 pC swing
set room_v = 0
set room_found = 0
set g0_fs = 0
let k = 1
set k = 1
while $k <= 150
  alter ipull dc = $k*10e-9
  op
  let swing = $reset_v - v(out)
  set swing = $&swing
  ac lin 1 10 10
  let gk = abs(v(out))
  set gk = $&gk
  if $gk < $g0_need
    set room_found = 1
  end
  if $room_found = 0
    set room_v = $swing
  end
  if $swing >= $fs_swing_v
    if $g0_fs = 0
      set g0_fs = $gk
    end
    if $room_found = 1
      break
    end
  end
  let k = $k + 1
  set k = $&k
end
let room_v = $room_v
let q_room_pc = room_v*$cf_pf
let floor_v = $reset_v - room_v
let g0_fs = $g0_fs
let g0_fs_ratio = g0_fs/$g0_need
print room_v floor_v q_room_pc g0_fs g0_fs_ratio
.endc
.end

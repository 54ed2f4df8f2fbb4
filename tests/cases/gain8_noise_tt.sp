* gain8 noise at tt, referred to its input
* The test prepends the kit's .lib and the .include of the gain8 netlist, and weights
* each density file by the window as the sizer weights its terms. Every instance's x8
* trim is at code 8.
.param vdd=1.8 ibias_ua=10.9 vin_rest=1.3 cload_pf=2.1 rload_kohm=22.5

* the cell: a supply of its own, reset open, bias current from outside
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias_supply 0 {vdd}
iref bias_supply ibias {ibias_ua*1u}

* input from an ideal source standing for the csa output; the loop is closed at dc
* by a huge inductor from the output to the virtual ground and at ac through Cfb
vin in 0 dc {vin_rest} ac 1
xdut in out vss vdd vss vss vss ibias vdd vss gain8
ldc out xdut.vg 1e12

* the x8 integrator's input branch, without noise of its own
cload out load_mid {cload_pf*1p}
rload load_mid ground_x {rload_kohm*1k} noisy=0
vground_x ground_x 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let gm_in_ms = @m.xdut.xmin.msky130_fd_pr__nfet_01v8[gm]*1e3
let gds_in_us = @m.xdut.xmin.msky130_fd_pr__nfet_01v8[gds]*1e6
let gm_gds_in = gm_in_ms*1e3/gds_in_us
let fold_v = v(xdut.fold)
let vcn_v = v(xdut.vcn)
let out_v = v(out)
print gm_in_ms gds_in_us gm_gds_in fold_v vcn_v out_v

* densities referred to the input, V^2/Hz: the whole cell, then each group of
* devices by its 1/f (.1overf) and channel (.id) noise
noise v(out) vin dec 20 100 1g 1
setplot noise1
let referral = inoise_spectrum^2/onoise_spectrum^2
let total = inoise_spectrum^2
let input_flicker = onoise.m.xdut.xmin.msky130_fd_pr__nfet_01v8.1overf^2*referral
let input_channel = onoise.m.xdut.xmin.msky130_fd_pr__nfet_01v8.id^2*referral
let load_flicker = onoise.m.xdut.xmpl.msky130_fd_pr__pfet_01v8.1overf^2*referral
let load_channel = onoise.m.xdut.xmpl.msky130_fd_pr__pfet_01v8.id^2*referral
let cascode_flicker = (onoise.m.xdut.xmnc.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xmpc.msky130_fd_pr__pfet_01v8_lvt.1overf^2)*referral
let cascode_channel = (onoise.m.xdut.xmnc.msky130_fd_pr__nfet_01v8.id^2 + onoise.m.xdut.xmpc.msky130_fd_pr__pfet_01v8_lvt.id^2)*referral
let bias_flicker = (onoise.m.xdut.xmncb.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xmpm.msky130_fd_pr__pfet_01v8.1overf^2 + onoise.m.xdut.xmpcb.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xdut.xmnmc.msky130_fd_pr__nfet_01v8.1overf^2)*referral
let bias_channel = (onoise.m.xdut.xmncb.msky130_fd_pr__nfet_01v8.id^2 + onoise.m.xdut.xmpm.msky130_fd_pr__pfet_01v8.id^2 + onoise.m.xdut.xmpcb.msky130_fd_pr__pfet_01v8_lvt.id^2 + onoise.m.xdut.xmnmc.msky130_fd_pr__nfet_01v8.id^2)*referral
foreach group total input_flicker input_channel load_flicker load_channel cascode_flicker cascode_channel bias_flicker bias_channel
  wrdata $group $group
end
let gain_100khz = onoise_spectrum[60]/inoise_spectrum[60]
print gain_100khz
.endc
.end

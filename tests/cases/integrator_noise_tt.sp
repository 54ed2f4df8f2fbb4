* x8 integrator noise at tt, referred to its input
* The test prepends the kit's .lib and the .include of the integrator netlist, and
* weights the density files by the window as the sizer weights its terms. The charge
* that C2 collects is C1 times the voltage across C1, so that voltage is the output.
.param vdd=1.8 ibias_ua=10.9 ref_v=1.3 in_v=0.5

* supplies, reset open, gate closed, bias current from outside
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 {ref_v}
vrst rst 0 0
vgate gate 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply ibias {ibias_ua*1u}

* input from an ideal source standing for gain8's output; the loop is closed at
* dc by a huge inductor from the output to the inverting input and at ac through C2
vin in 0 dc {in_v} ac 1
xdut in out ref rst gate ibias vdd vss integrator_x8
ldc out xdut.inv 1e12
cl out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let gm_ota_ms = @m.xdut.xmil.msky130_fd_pr__nfet_03v3_nvt[gm]*1e3
let id_ota_ua = @m.xdut.xmil.msky130_fd_pr__nfet_03v3_nvt[id]*1e6
let out_v = v(out)
print gm_ota_ms id_ota_ua out_v

* densities referred to the input, V^2/Hz: the whole cell, the input pair by its
* 1/f (.1overf) and channel (.id) noise, R1's three units and the gate switch
noise v(xdut.branch, xdut.switch_in) vin dec 20 100 1g 1
setplot noise1
let referral = inoise_spectrum^2/onoise_spectrum^2
let total = inoise_spectrum^2
let pair_flicker = (onoise.m.xdut.xmil.msky130_fd_pr__nfet_03v3_nvt.1overf^2 + onoise.m.xdut.xmir.msky130_fd_pr__nfet_03v3_nvt.1overf^2)*referral
let pair_channel = (onoise.m.xdut.xmil.msky130_fd_pr__nfet_03v3_nvt.id^2 + onoise.m.xdut.xmir.msky130_fd_pr__nfet_03v3_nvt.id^2)*referral
let r10 = onoise_r.xdut.xr10.x0.rend1^2 + onoise_r.xdut.xr10.x0.rend2^2 + onoise_r.xdut.xr10.x0.rrbody_2^2
let r11 = onoise_r.xdut.xr11.x0.rend1^2 + onoise_r.xdut.xr11.x0.rend2^2 + onoise_r.xdut.xr11.x0.rrbody_2^2
let r12 = onoise_r.xdut.xr12.x0.rend1^2 + onoise_r.xdut.xr12.x0.rend2^2 + onoise_r.xdut.xr12.x0.rrbody_2^2
let r1 = (r10 + r11 + r12)*referral
let gate = (onoise.m.xdut.xmgn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmgp.msky130_fd_pr__pfet_01v8_lvt^2)*referral
foreach group total pair_flicker pair_channel r1 gate
  wrdata $group $group
end
.endc
.end

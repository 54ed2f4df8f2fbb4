* csa noise at tt at its output, with Cf calibrated for the window
* The test prepends the kit's .lib and the .include of the csa netlist, and weights the
* density files by the window as the sizer weights its terms.
.param vdd=1.8 ibias_ua=10.9 cd_pf=100 cinj_pf=2.1 cbank_pf=2.24

* supplies, reset open, bias current from outside
vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 0
vbias bias_supply 0 {vdd}
iref bias_supply ibias {ibias_ua*1u}
xdut in out rst ibias vdd vss csa

* dc path through lf, open above a few hertz; test charge into the input, which
* holds Cd and Cinj; the bank's calibrated code beside Cf, as a plain capacitor
lf out in 1e9
iin 0 in dc 0 ac 1
cd in 0 {cd_pf*1p}
cinj in 0 {cinj_pf*1p}
cbank out in {cbank_pf*1p}

* loads standing for the x1 branch and gain8 as sized, without noise of their own
c1x1 out x1_node 1.05p
r1x1 x1_node ground_x 50k noisy=0
cin8 out ground_x 4p
vground_x ground_x 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let gm_in_ms = @m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let gm_sink_ms = @m.xdut.xmns.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm_load_ms = @m.xdut.xmpl.msky130_fd_pr__pfet_01v8[gm]*1e3
let fold_v = v(xdut.fold)
let out_v = v(out)
print gm_in_ms gm_sink_ms gm_load_ms fold_v out_v

* charge gain at 1 MHz gives the effective Cf
ac lin 1 1meg 1meg
let cf_eff_pf = 1e12/(2*pi*1e6*abs(v(out)))
print cf_eff_pf

* densities at the output, V^2/Hz: the whole cell, then the input, sink and load
* by their 1/f (.1overf) and channel (.id) noise
noise v(out) iin dec 20 100 1g 1
setplot noise1
let total = onoise_spectrum^2
let input_flicker = onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let input_channel = onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt.id^2
let sink_flicker = onoise.m.xdut.xmns.msky130_fd_pr__nfet_01v8.1overf^2
let sink_channel = onoise.m.xdut.xmns.msky130_fd_pr__nfet_01v8.id^2
let load_flicker = onoise.m.xdut.xmpl.msky130_fd_pr__pfet_01v8.1overf^2
let load_channel = onoise.m.xdut.xmpl.msky130_fd_pr__pfet_01v8.id^2
foreach group total input_flicker input_channel sink_flicker sink_channel load_flicker load_channel
  wrdata $group $group
end
.endc
.end

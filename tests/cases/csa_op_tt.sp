* csa operating point at tt with the reset closed
.param ibias_ua=10.9
vdd vdd 0 1.8
vss vss 0 0
vrst rst 0 1.8
vbias bias_supply 0 1.8
iref bias_supply ibias {ibias_ua*1u}
xdut in out rst ibias vdd vss csa

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
let gm_in_ms = @m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
print idd_ma gm_in_ms
.endc
.end

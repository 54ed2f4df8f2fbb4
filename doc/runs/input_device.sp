* input device at 0.6 mA
.param device_l=0.6
vdd s 0 {vdd}
xlvt dl dl s s sky130_fd_pr__pfet_01v8_lvt w=20 l={device_l} m=100
ilvt dl 0 0.6m
xsvt ds ds s s sky130_fd_pr__pfet_01v8 w=20 l={device_l} m=100
isvt ds 0 0.6m
.control
set num_threads=1
op
let vsg_lvt = v(s) - v(dl)
let vsg_svt = v(s) - v(ds)
let gm_lvt_ms = @m.xlvt.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let gm_svt_ms = @m.xsvt.msky130_fd_pr__pfet_01v8[gm]*1e3
let cgg_lvt_pf = @m.xlvt.msky130_fd_pr__pfet_01v8_lvt[cgg]*1e12
print vsg_lvt gm_lvt_ms cgg_lvt_pf vsg_svt gm_svt_ms
.endc
.end

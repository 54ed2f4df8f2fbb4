* bias mirrors at tt: supply current, line currents and pin voltages
* The test prepends the kit's .lib and the .include of the bias netlist. Each
* figure is printed once as `name = value`; names ending in _high are for iref
* 3 % above iref_ua.
.param iref_ua=10 vdd=1.8
.param high=1.03

* supplies, iref from a supply of its own
vdd vdd 0 {vdd}
vdd_high vdd_high 0 {vdd}
vss vss 0 0
vbias bias_supply 0 {vdd}
iref bias_supply iref {iref_ua*1u}
iref_high bias_supply iref_high {iref_ua*high*1u}

* the cell at iref, each line through a sense source into a load like its cell's input
xdut iref ibias_csa ibias_gain8 ibias_x1 ibias_x8 vdd vss bias
vsense_csa ibias_csa load_csa 0
vsense_gain8 ibias_gain8 load_gain8 0
vsense_x1 ibias_x1 load_x1 0
vsense_x8 ibias_x8 load_x8 0
xload_csa load_csa csa_load
xload_gain8 load_gain8 load_gain8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4
xload_x1 load_x1 load_x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32
xload_x8 load_x8 load_x8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32

* the same at iref 3 % high
xhigh iref_high high_csa high_gain8 high_x1 high_x8 vdd_high vss bias
vsense_high_csa high_csa high_load_csa 0
vsense_high_gain8 high_gain8 high_load_gain8 0
vsense_high_x1 high_x1 high_load_x1 0
vsense_high_x8 high_x8 high_load_x8 0
xhigh_load_csa high_load_csa csa_load
xhigh_load_gain8 high_load_gain8 high_load_gain8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4
xhigh_load_x1 high_load_x1 high_load_x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32
xhigh_load_x8 high_load_x8 high_load_x8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32

* the csa's sink reference: a diode over 8 high_po units in series
.subckt csa_load pin
xmnb pin pin rb_0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xrb0 rb_0 rb_1 0 sky130_fd_pr__res_high_po_1p41 l=14
xrb1 rb_1 rb_2 0 sky130_fd_pr__res_high_po_1p41 l=14
xrb2 rb_2 rb_3 0 sky130_fd_pr__res_high_po_1p41 l=14
xrb3 rb_3 rb_4 0 sky130_fd_pr__res_high_po_1p41 l=14
xrb4 rb_4 rb_5 0 sky130_fd_pr__res_high_po_1p41 l=14
xrb5 rb_5 rb_6 0 sky130_fd_pr__res_high_po_1p41 l=14
xrb6 rb_6 rb_7 0 sky130_fd_pr__res_high_po_1p41 l=14
xrb7 rb_7 0 0 sky130_fd_pr__res_high_po_1p41 l=14
.ends csa_load

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
let idd_high_ma = -i(vdd_high)*1e3
let ibias_csa_ua = i(vsense_csa)*1e6
let ibias_gain8_ua = i(vsense_gain8)*1e6
let ibias_x1_ua = i(vsense_x1)*1e6
let ibias_x8_ua = i(vsense_x8)*1e6
let ibias_csa_high_ua = i(vsense_high_csa)*1e6
let ibias_gain8_high_ua = i(vsense_high_gain8)*1e6
let ibias_x1_high_ua = i(vsense_high_x1)*1e6
let ibias_x8_high_ua = i(vsense_high_x8)*1e6
let iref_pin_v = v(iref)
let csa_pin_v = v(ibias_csa)
let gain8_pin_v = v(ibias_gain8)
let x1_pin_v = v(ibias_x1)
let x8_pin_v = v(ibias_x8)
let csa_pin_high_v = v(high_csa)
let gain8_pin_high_v = v(high_gain8)
let vbp_v = v(xdut.vbp)
print idd_ma ibias_csa_ua ibias_gain8_ua ibias_x1_ua ibias_x8_ua
print idd_high_ma ibias_csa_high_ua ibias_gain8_high_ua ibias_x1_high_ua ibias_x8_high_ua
print iref_pin_v csa_pin_v gain8_pin_v x1_pin_v x8_pin_v csa_pin_high_v gain8_pin_high_v vbp_v
.endc
.end

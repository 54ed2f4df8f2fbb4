* csa stand-in with a port missing
.subckt csa in out rst_csa ibias vdd
rsupply vdd 0 2.5k noisy=0
rbias ibias 0 10k noisy=0
eamp out 0 in 0 -1000
cf out in 25p
.ends csa

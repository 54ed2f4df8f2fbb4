* resistor noise density for the equation tests
.param r_ohm=10k
vin in 0 dc 0 ac 1
r1 in out {r_ohm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 40 1k 1g
setplot noise1
let density = onoise_spectrum^2
wrdata density.dat density
echo "eqn: deck finished"
.endc
.end

poly_noise: thermal noise of the OTAs' nulling resistor (res_high_po 0.69 x 1.45) in .noise, against 4kTR
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* a noiseless 1 uA test current from the supply into the resistor; the node's noise at 1 kHz is the
* resistor's alone
VDD vdd 0 {vdd}
I1 vdd a dc 1u ac 1
XR a 0 0 sky130_fd_pr__res_high_po w=0.69 l=1.45
BTK tk 0 V = temper + 273.15
.control
set num_threads=1
op
let r = v(a)/1e-6
let kt = 1.380649e-23*v(tk)
set r = "$&r"
set kt = "$&kt"
noise v(a) i1 lin 1 1e3 1e3
setplot noise1
let ratio = mag(onoise_spectrum)/sqrt(4*$kt*$r)
echo "r_ohm = $r"
echo "poly_noise_ratio = $&ratio"
.endc
.end

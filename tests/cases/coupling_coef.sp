* Coefficient of the behavioural CP integrator on one full-scale cycle, with couplings from the middle node
.include values.inc
.include integrators.lib

xclk p1 p2 clocks
vcm vcm 0 0

* INPUT AND REFERENCE
vinp inp 0 {vfs/2}
vinn inn 0 {-vfs/2}
vrefp refp 0 {-refgain*vfs/2}
vrefn refn 0 {refgain*vfs/2}

* BOTH SIDES, WITH THE ARRAY'S NET NAMES
* itop is the virtual ground and ibot the output, as Ci is drawn
xswp inp refp vcm itop_p p1 p2 s1bot_p s1top_p s2top_p s2bot_p cp_switches
c1p s1bot_p s1top_p {cs1}
c2p s2top_p s2bot_p {cs2}
cip itop_p ibot_p {ci}
xswn inn refn vcm itop_n p1 p2 s1bot_n s1top_n s2top_n s2bot_n cp_switches
c1n s1bot_n s1top_n {cs1}
c2n s2top_n s2bot_n {cs2}
cin itop_n ibot_n {ci}
xota itop_p itop_n ibot_p ibot_n vcm ota_fd

* COUPLINGS UNDER TEST, WRITTEN BY THE TEST
COUPLINGS

.control
let tmax = tper/2000
let tstop = tper
tran $&tmax $&tstop 0 $&tmax uic
let first = tper/4
let second = tper - tgap/2
meas tran out0p find v(ibot_p) at=$&first
meas tran out0n find v(ibot_n) at=$&first
meas tran out1p find v(ibot_p) at=$&second
meas tran out1n find v(ibot_n) at=$&second
let k = (out1p - out1n - out0p + out0n)/(2*vfs)
echo "k = $&k"
.endc
.end

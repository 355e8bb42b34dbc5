* passive gain of the split-capacitor stack, cp_caparray and the switch cells on an ideal virtual ground
.param vfs=0.8 vcm={vdd/2} period={1/1.024meg} half={period/2}
.csparam vfs={vfs} period={period} half={half}

* SUPPLIES AND LEVELS
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vinp inp 0 {vcm + vfs/2}
vinn inn 0 {vcm - vfs/2}
vrefp refp 0 {vcm + vfs}
vrefn refn 0 {vcm - vfs}

* CLOCKS
* phase 1 clocks start high, so the operating point is taken with every phase-1 switch closed
vp1 p1 0 pulse({vdd} 0 {half - 5n} 1n 1n {half + 9n} {period})
vp1d p1d 0 pulse({vdd} 0 {half - 3n} 1n 1n {half + 9n} {period})
vp2 p2 0 pulse(0 {vdd} {half + 5n} 1n 1n {half - 11n} {period})
vp2d p2d 0 pulse(0 {vdd} {half + 7n} 1n 1n {half - 11n} {period})
ep1b p1b 0 vdd p1 1
ep1db p1db 0 vdd p1d 1
ep2b p2b 0 vdd p2 1
ep2db p2db 0 vdd p2d 1

* RESET
* shorts each Ci through the first phase 1 and opens between p1d and p2
vrst rst 0 pwl(0 {vdd} {half} {vdd} {half + 1n} 0)
.model bench_reset sw vt={vdd/2} vh=0.1 ron=1 roff=1e15

* ARRAY
xarray s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n 0 cp_caparray

* P SIDE, INPUT AT VCM + VFS/2 AGAINST REFN
xs1_p s1bot_p inp p1d p1db vdd 0 cp_switch_sample
xs2_p s2top_p inp p1d p1db vdd 0 cp_switch_middle
xs3_p s1top_p vcm p1 p1b vdd 0 cp_switch_middle
xs4_p s2bot_p vcm p1 p1b vdd 0 cp_switch_sample
xs5_p s1bot_p refn p2d p2db vdd 0 cp_switch_reference
xs5_open_p s1bot_p refp 0 vdd vdd 0 cp_switch_reference
xs6_p s1top_p s2top_p p2 p2b vdd 0 cp_switch_join
xs7_p s2bot_p itop_p p2 p2b vdd 0 cp_switch_summing
eamp_p ibot_p vcm vcm itop_p 1e6
sreset_p itop_p ibot_p rst 0 bench_reset

* N SIDE, INPUT AT VCM - VFS/2 AGAINST REFP
xs1_n s1bot_n inn p1d p1db vdd 0 cp_switch_sample
xs2_n s2top_n inn p1d p1db vdd 0 cp_switch_middle
xs3_n s1top_n vcm p1 p1b vdd 0 cp_switch_middle
xs4_n s2bot_n vcm p1 p1b vdd 0 cp_switch_sample
xs5_n s1bot_n refp p2d p2db vdd 0 cp_switch_reference
xs5_open_n s1bot_n refn 0 vdd vdd 0 cp_switch_reference
xs6_n s1top_n s2top_n p2 p2b vdd 0 cp_switch_join
xs7_n s2bot_n itop_n p2 p2b vdd 0 cp_switch_summing
eamp_n ibot_n vcm vcm itop_n 1e6
sreset_n itop_n ibot_n rst 0 bench_reset

.control
set num_threads=1
let tstop = period
let start = half + 4n
let end = period - 6n
set tstop = "$&tstop" start = "$&start" end = "$&end"
tran 0.1n $tstop

* FULL-SCALE STEP
* from the reset's release to 1 ns before p2 falls; a failed measure leaves its vector undefined, which is an error below
* Signs: the p side samples vcm + vfs/2 and then takes refn, so with Cs1 = Cs2 = C the charge C vfs passes into
* its virtual ground and ibot_p rises by (C/Ci) vfs; the n side mirrors it and falls, so each k is C/Ci ideally.
meas tran p_start find v(ibot_p) at=$start
meas tran n_start find v(ibot_n) at=$start
meas tran p_end find v(ibot_p) at=$end
meas tran n_end find v(ibot_n) at=$end
let k_p = (p_end - p_start)/vfs
let k_n = (n_start - n_end)/vfs
let k = ((p_end - n_end) - (p_start - n_start))/(2*vfs)
echo "k = $&k"
echo "k_p = $&k_p"
echo "k_n = $&k_n"
.endc
.end

* differential loop gain of the integrator in phase 2: cp_ota, cp_caparray and the switch cells, with a Tian
* probe at the OTA's own output ports
.param vfs=0.8 vcm={vdd/2} cload=100f

* SUPPLIES AND LEVELS
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vrefp refp 0 {vcm + vfs}
vrefn refn 0 {vcm - vfs}
iibias vdd ibias 1u

* ARRAY
xarray s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n 0 cp_caparray

* SWITCHES IN PHASE 2
* S5, S6 and S7 closed (ck at vdd, ckb at 0), S1 to S4 and the unselected S5 open; the p side takes refn
xs1_p s1bot_p inp 0 vdd vdd 0 cp_switch_sample
xs2_p s2top_p inp 0 vdd vdd 0 cp_switch_middle
xs3_p s1top_p vcm 0 vdd vdd 0 cp_switch_middle
xs4_p s2bot_p vcm 0 vdd vdd 0 cp_switch_sample
xs5_p s1bot_p refn vdd 0 vdd 0 cp_switch_reference
xs5_open_p s1bot_p refp 0 vdd vdd 0 cp_switch_reference
xs6_p s1top_p s2top_p vdd 0 vdd 0 cp_switch_join
xs7_p s2bot_p itop_p vdd 0 vdd 0 cp_switch_summing
xs1_n s1bot_n inn 0 vdd vdd 0 cp_switch_sample
xs2_n s2top_n inn 0 vdd vdd 0 cp_switch_middle
xs3_n s1top_n vcm 0 vdd vdd 0 cp_switch_middle
xs4_n s2bot_n vcm 0 vdd vdd 0 cp_switch_sample
xs5_n s1bot_n refp vdd 0 vdd 0 cp_switch_reference
xs5_open_n s1bot_n refn 0 vdd vdd 0 cp_switch_reference
xs6_n s1top_n s2top_n vdd 0 vdd 0 cp_switch_join
xs7_n s2bot_n itop_n vdd 0 vdd 0 cp_switch_summing

* OTA
* Ci of the p side runs from ibot_p (the output) to itop_p (the virtual ground), which returns to the
* inverting input inn; the n side crosses over.
xota itop_n itop_p otap otan cmfb cmref vcm ibias vdd 0 cp_ota
clp ibot_p 0 {cload}
cln ibot_n 0 {cload}

* TIAN PROBE
* v(ibot) - v(ota) = vprobe; the current source injects into the load side. The first sweep drives the two
* voltage sources in antiphase, the second the two current sources.
vprobe_p ibot_p otap dc 0 ac 1
vprobe_n ibot_n otan dc 0 ac 1 180
iprobe_p 0 ibot_p dc 0 ac 0
iprobe_n 0 ibot_n dc 0 ac 0

* DC SERVO
* A 1e12 H inductor across each Ci closes the loop at DC, so the virtual grounds sit at the output common mode
* whatever the open switches leak at 125 C (a 1e14 ohm servo let them fall by 1.4 V at fs_hot). With Ci it
* resonates near 0.3 Hz; at 10 Hz its admittance is below 1e-3 of Ci's, and the sweep starts there.
lservo_p ibot_p itop_p 1e12
lservo_n ibot_n itop_n 1e12

* COMMON-MODE LOOP
* ideal, in the bench only, as in the ota bench
ecm cmfb 0 vol='v(cmref) + 1000*((v(ibot_p) + v(ibot_n))/2 - v(vcm))'

.control
set num_threads=1
op
let vgcm = 1e3*((v(itop_p) + v(itop_n))/2 - v(vcm))
set vgcm = "$&vgcm"
ac dec 20 10 1g
alter @vprobe_p[acmag]=0
alter @vprobe_n[acmag]=0
alter @iprobe_p[acmag]=1
alter @iprobe_n[acmag]=1
alter @iprobe_n[acphase]=180
ac dec 20 10 1g

* Middlebrook's form of Tian's result, on the differential half circuit:
* tv = -v(ota)/v(load) with voltage drive, ti = i(into the OTA)/i(into the load) with current drive,
* and T = (tv ti - 1)/(tv + ti + 2), positive at DC for negative feedback.
let tv = -(ac1.v(otap) - ac1.v(otan))/(ac1.v(ibot_p) - ac1.v(ibot_n))
let iota = ac2.vprobe_p#branch - ac2.vprobe_n#branch
let iload = 2 - iota
let ti = iota/iload
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tphase = 180/pi*cph(t)
* The DC loop gain is taken at 30 Hz. Below a few hertz the simulator's gmin (1e-12 S across each junction of
* the open switches) leaks the virtual ground to its sources, and the loop's first pole is above 1 kHz.
meas ac low find tdb at=30
meas ac unity when tdb=0
meas ac phase find tphase when tdb=0
let ugf_mhz = unity/1e6
let pm_deg = 180 + phase
echo "loop_db = $&low"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "virtual_ground_cm_mv = $vgcm"
.endc
.end

* differential and common-mode loop gains of the integrator in phase 2: cp_ota, cp_caparray, the switch cells
* and cp_cmfb, with Tian probes at the OTA's own output ports and at the sinks' gates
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
xota itop_n itop_p otap otan cmfb_gates cmref vcm ibias vdd 0 cp_ota
clp ibot_p 0 {cload}
cln ibot_n 0 {cload}

* COMMON-MODE FEEDBACK IN PHASE 2
* p2, p2d and the complements of p1, p1d and rst high, so the refresh capacitors lie across the held ones
xcmfb ibot_p ibot_n cmfb_caps cmref vcm 0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 cp_cmfb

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

* COMMON-MODE PROBE
* v(cmfb_gates) - v(cmfb_caps) = vprobe_cm; the current source injects into the sinks' gates. The third
* sweep drives the voltage source, the fourth the current source.
vprobe_cm cmfb_gates cmfb_caps dc 0 ac 0
iprobe_cm 0 cmfb_gates dc 0 ac 0

* DC PATH OF CMFB
* cmfb is held by capacitors alone, so a 1e12 H inductor sets its DC level to what the refresh capacitors
* leave on the held ones in steady operation, cmref plus the output common mode less vcm. With the 0.4 pF on
* cmfb (259 fF of MiM and 142 fF of the sinks' gates at tt) it resonates near 0.25 Hz, and at 10 Hz its
* admittance is below 1e-3 of theirs.
lhold cmfb_caps cmfb_dc 1e12
ehold cmfb_dc 0 vol='v(cmref) + (v(ibot_p) + v(ibot_n))/2 - v(vcm)'

.control
set num_threads=1
op
let vgcm = 1e3*((v(itop_p) + v(itop_n))/2 - v(vcm))
let outcm = 1e3*((v(ibot_p) + v(ibot_n))/2 - v(vcm))
set vgcm = "$&vgcm" outcm = "$&outcm"
ac dec 20 10 1g
alter @vprobe_p[acmag]=0
alter @vprobe_n[acmag]=0
alter @iprobe_p[acmag]=1
alter @iprobe_n[acmag]=1
alter @iprobe_n[acphase]=180
ac dec 20 10 1g
alter @iprobe_p[acmag]=0
alter @iprobe_n[acmag]=0
alter @vprobe_cm[acmag]=1
ac dec 20 10 1g
alter @vprobe_cm[acmag]=0
alter @iprobe_cm[acmag]=1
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
meas ac low_phase find tphase at=30
meas ac unity when tdb=0
meas ac phase find tphase when tdb=0
let ugf_mhz = unity/1e6
let pm_deg = 180 + phase

* the same on the common-mode loop, with its probe at the sinks' gates
let cm_tv = -ac3.v(cmfb_caps)/ac3.v(cmfb_gates)
let icaps = ac4.vprobe_cm#branch
let cm_ti = icaps/(1 - icaps)
let cm_t = (cm_tv*cm_ti - 1)/(cm_tv + cm_ti + 2)
let cm_tdb = db(cm_t)
let cm_tphase = 180/pi*cph(cm_t)
* Its low-frequency gain is taken at 300 Hz, a decade and more above where gmin on cmfb's junctions shunts
* the capacitors (near 3 Hz) and a decade below the first pole of the outputs' common mode (15 to 43 kHz).
meas ac cm_low find cm_tdb at=300
meas ac cm_low_phase find cm_tphase at=300
meas ac cm_unity when cm_tdb=0
meas ac cm_phase find cm_tphase when cm_tdb=0
let cm_ugf_mhz = cm_unity/1e6
let cm_pm_deg = 180 + cm_phase

* A loop gain that is negative at its low-frequency point is positive feedback, which 180 + phase would
* read as a margin above 180 deg.
if abs(low_phase) > 90
  echo "error: the differential loop gain is not positive at 30 Hz"
  quit 1
end
if abs(cm_low_phase) > 90
  echo "error: the common-mode loop gain is not positive at 300 Hz"
  quit 1
end

echo "loop_db = $&low"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "virtual_ground_cm_mv = $vgcm"
echo "output_cm_mv = $outcm"
echo "cm_loop_db = $&cm_low"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end

* on-resistance of each switch position and terminal capacitances of each switch class
.param vfs=0.8 vcm={vdd/2}

* SUPPLIES AND SWEEP LIMITS
vvdd vdd 0 {vdd}
vsig sig 0 {vcm}
vhold hold 0 {vcm}
vref_low ref_low 0 {vcm - vfs}
vref_high ref_high 0 {vcm + vfs}
vin_low in_low 0 {vcm - vfs/2}
vin_high in_high 0 {vcm + vfs/2}
vkick_low kick_low 0 {vcm - 0.3}
vkick_high kick_high 0 {vcm + 0.3}

* CLASSES SWITCHED ON
* b sits 1 mV above a, so the current through vab gives the on-resistance; a follows sig
xon_sample aon1 bon1 vdd 0 vdd 0 cp_switch_sample
von1 aon1 sig 0
vab1 bon1 aon1 1m
xon_middle aon2 bon2 vdd 0 vdd 0 cp_switch_middle
von2 aon2 sig 0
vab2 bon2 aon2 1m
xon_join aon3 bon3 vdd 0 vdd 0 cp_switch_join
von3 aon3 sig 0
vab3 bon3 aon3 1m
xon_reference aon4 bon4 vdd 0 vdd 0 cp_switch_reference
von4 aon4 sig 0
vab4 bon4 aon4 1m
xon_summing aon5 bon5 vdd 0 vdd 0 cp_switch_summing
von5 aon5 sig 0
vab5 bon5 aon5 1m

* CLASSES SWITCHED OFF
* a follows sig, b is held
xoff_sample aoff1 boff1 0 vdd vdd 0 cp_switch_sample
voa1 aoff1 sig 0
vob1 boff1 hold 0
xoff_middle aoff2 boff2 0 vdd vdd 0 cp_switch_middle
voa2 aoff2 sig 0
vob2 boff2 hold 0
xoff_join aoff3 boff3 0 vdd vdd 0 cp_switch_join
voa3 aoff3 sig 0
vob3 boff3 hold 0
xoff_reference aoff4 boff4 0 vdd vdd 0 cp_switch_reference
voa4 aoff4 sig 0
vob4 boff4 hold 0
xoff_summing aoff5 boff5 0 vdd vdd 0 cp_switch_summing
voa5 aoff5 sig 0
vob5 boff5 hold 0

.control
set num_threads=1

* ON-RESISTANCE
* each position over the voltage at which it carries the charge at the end of its phase:
* S1, S2 the input (vcm +/- vfs/2); S3, S4 vcm; S5 the two references (vcm +/- vfs);
* S6 the middle node (vcm +/- vfs/2); S7 the virtual ground with its kick at p2d (vcm +/- 0.3 V)
op
* the limits become strings here, while the operating point is the plot in use
let cm = v(sig)
let lo = v(ref_low)
let hi = v(ref_high)
let in_lo = v(in_low)
let in_hi = v(in_high)
let vg_lo = v(kick_low)
let vg_hi = v(kick_high)
let start = lo - 0.02
let stop = hi + 0.02
set cm = "$&cm" lo = "$&lo" hi = "$&hi" in_lo = "$&in_lo" in_hi = "$&in_hi" vg_lo = "$&vg_lo" vg_hi = "$&vg_hi"
set start = "$&start" stop = "$&stop"
* a little past both references, so that a find at either of them has points on both sides
dc vsig $start $stop 1m
let ron_sample = 1e-3/abs(i(vab1))/1e3
let ron_middle = 1e-3/abs(i(vab2))/1e3
let ron_join = 1e-3/abs(i(vab3))/1e3
let ron_reference = 1e-3/abs(i(vab4))/1e3
let ron_summing = 1e-3/abs(i(vab5))/1e3
meas dc s1_ron_kohm max ron_sample from=$in_lo to=$in_hi
meas dc s4_ron_kohm find ron_sample at=$cm
meas dc s2_ron_kohm max ron_middle from=$in_lo to=$in_hi
meas dc s3_ron_kohm find ron_middle at=$cm
meas dc s5_ron_low find ron_reference at=$lo
meas dc s5_ron_high find ron_reference at=$hi
let s5 = max(s5_ron_low, s5_ron_high)
echo "s5_ron_kohm = $&s5"
meas dc s6_ron_kohm max ron_join from=$in_lo to=$in_hi
meas dc s7_ron_kohm max ron_summing from=$vg_lo to=$vg_hi

* CAPACITANCES AT VCM, IN FF AT 1 MHZ
* closed: a and b move together, the whole on-state load; open: at a with b held, then at b with a held
alter vsig ac = 1
ac lin 1 1meg 1meg
let to_ff = -1/(2*pi*1e-9)
let sample_con = imag(i(von1))*to_ff
let middle_con = imag(i(von2))*to_ff
let join_con = imag(i(von3))*to_ff
let reference_con = imag(i(von4))*to_ff
let summing_con = imag(i(von5))*to_ff
let sample_coff_a = imag(i(voa1))*to_ff
let middle_coff_a = imag(i(voa2))*to_ff
let join_coff_a = imag(i(voa3))*to_ff
let reference_coff_a = imag(i(voa4))*to_ff
let summing_coff_a = imag(i(voa5))*to_ff
echo "sample_con_ff = $&sample_con"
echo "middle_con_ff = $&middle_con"
echo "join_con_ff = $&join_con"
echo "reference_con_ff = $&reference_con"
echo "summing_con_ff = $&summing_con"
echo "sample_coff_a_ff = $&sample_coff_a"
echo "middle_coff_a_ff = $&middle_coff_a"
echo "join_coff_a_ff = $&join_coff_a"
echo "reference_coff_a_ff = $&reference_coff_a"
echo "summing_coff_a_ff = $&summing_coff_a"
alter vsig ac = 0
alter vhold ac = 1
ac lin 1 1meg 1meg
let to_ff = -1/(2*pi*1e-9)
let sample_coff_b = imag(i(vob1))*to_ff
let middle_coff_b = imag(i(vob2))*to_ff
let join_coff_b = imag(i(vob3))*to_ff
let reference_coff_b = imag(i(vob4))*to_ff
let summing_coff_b = imag(i(vob5))*to_ff
echo "sample_coff_b_ff = $&sample_coff_b"
echo "middle_coff_b_ff = $&middle_coff_b"
echo "join_coff_b_ff = $&join_coff_b"
echo "reference_coff_b_ff = $&reference_coff_b"
echo "summing_coff_b_ff = $&summing_coff_b"

* the join switch: its closed load counts a quarter and its open b terminal a quarter more
* (doc/cell_limits.rst); each ac run is a plot of its own
let join_loss = (ac1.join_con + join_coff_b)/4
echo "join_weighted_ff = $&join_loss"
* the virtual ground in phase 2: S7 closed and S4 open at a
let vg = ac1.summing_con + ac1.sample_coff_a
echo "vg_ff = $&vg"
.endc
.end

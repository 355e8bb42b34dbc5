* open-loop differential gain of cp_ota, with a bench-only common-mode loop and a 1 Tohm DC servo
.param vcm={vdd/2} cload=100f

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
* 1 uA sunk into the block at ibias
iibias vdd ibias 1u

* OTA AND LOAD
xota gp gn outp outn cmfb cmref vcm ibias vdd 0 cp_ota
clp outp 0 {cload}
cln outn 0 {cload}

* DC SERVO
* Each output returns to the opposite input through 1 Tohm, so the operating point is the OTA in unity
* feedback with its inputs at the output common mode. The 1 F capacitors pass the AC drive: the servo's
* corner is 1.6e-13 Hz, so the loop is open at every frequency of the sweep.
rservo_p outn gp 1e12
rservo_n outp gn 1e12
cdrive_p gp drive_p 1
cdrive_n gn drive_n 1
vdrive_p drive_p vcm dc 0 ac 0.5
vdrive_n drive_n vcm dc 0 ac 0.5 180

* COMMON-MODE LOOP
* ideal, in the bench only: it moves the sinks' gate from cmref until the output common mode is vcm
ecm cmfb 0 vol='v(cmref) + 1000*((v(outp) + v(outn))/2 - v(vcm))'

.control
set num_threads=1
op
* after the sweep the operating point's plot is no longer current, so its values are kept as strings
let vocm = 1e3*((v(outp) + v(outn))/2 - v(vcm))
let supply = -1e6*i(vvdd)
set vocm = "$&vocm" supply = "$&supply"
ac dec 20 0.1 1g
let gain = db((v(outp) - v(outn))/(v(gp) - v(gn)))
* the gain at 1 Hz, far below the first pole; a failed measure leaves its vector undefined, which is an error
meas ac low find gain at=1
meas ac unity when gain=0
let ugf_mhz = unity/1e6
echo "gain_db = $&low"
echo "ugf_mhz = $&ugf_mhz"
* the bench's common-mode loop leaves this offset; the supply current includes the 1 uA of ibias
echo "output_cm_mv = $vocm"
echo "supply_ua = $supply"
.endc
.end

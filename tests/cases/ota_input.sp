* input capacitance of cp_ota at 30 Hz, inputs driven by ideal sources at vcm, outputs loaded by cload
* A test input of tests/test_ota.py: it gives the OTA's part of the DC feedback factor, in which the
* folding node's gain multiplies the input pair's gate-drain capacitance. No servo is needed: the schematic is
* symmetric, so with both inputs at vcm the differential output stays at zero and the bench's common-mode loop
* holds the outputs at vcm. A servo would carry the output's swing back into the input current.
.param vcm={vdd/2} cload=100f
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iibias vdd ibias 1u
xota gp gn outp outn cmfb cmref vcm ibias vdd 0 cp_ota
clp outp 0 {cload}
cln outn 0 {cload}
vdrive_p gp vcm dc 0 ac 0.5
vdrive_n gn vcm dc 0 ac 0.5 180
ecm cmfb 0 vol='v(cmref) + 1000*((v(outp) + v(outn))/2 - v(vcm))'
.control
set num_threads=1
op
let vod = 1e3*(v(outp) - v(outn))
set vod = "$&vod"
ac dec 10 10 1meg
* the current that vdrive_p delivers into the gate, over j omega times the gate's swing of 0.5 V
let cin = imag(-i(vdrive_p))/(2*pi*frequency*0.5)
let gain = mag((v(outp) - v(outn)))
meas ac cin_30 find cin at=30
meas ac cin_1m find cin at=1e6
meas ac gain_30 find gain at=30
let cin_ff = cin_30*1e15
let cin_1m_ff = cin_1m*1e15
let gain_db = db(gain_30)
echo "input_ff = $&cin_ff"
echo "input_1mhz_ff = $&cin_1m_ff"
echo "gain_db = $&gain_db"
echo "output_differential_mv = $vod"
.endc
.end

# A 7 um record, built apart by make case to show that the array generator follows the record.

[capacitor]
unit_w_um = 7.0
unit_l_um = 7.0
cs1_units = 2
cs2_units = 2
ci_units = 4
dummy_ring = 1

[switch.sample]
nmos_w_um = 0.42
nmos_l_um = 0.5
pmos_w_um = 0.84
pmos_l_um = 0.5

[switch.middle]
nmos_w_um = 0.42
nmos_l_um = 0.5
pmos_w_um = 0.42
pmos_l_um = 0.5

[switch.join]
nmos_w_um = 0.42
nmos_l_um = 0.5
pmos_w_um = 1.26
pmos_l_um = 0.5

[switch.reference]
nmos_w_um = 1.5
nmos_l_um = 0.5
pmos_w_um = 4.0
pmos_l_um = 0.5

[switch.summing]
nmos_w_um = 1.0
nmos_l_um = 0.5
pmos_w_um = 2.5
pmos_l_um = 0.5

# OTA: fully differential folded cascode, sized by hand in doc/ota_design.rst. Every current comes from the
# 1 uA sunk at ibias, in steps of 0.5 uA: each mirror group repeats the 2/4 um nfet or the 2/4 um pfet, so a
# current is set by a count. count is per side for input, source, p_cascode, n_cascode and sink.
[ota.input]
w_um = 5.0
l_um = 2.0
count = 2

[ota.tail]
w_um = 2.0
l_um = 4.0
count = 6

[ota.source]
w_um = 2.0
l_um = 4.0
count = 6

[ota.p_cascode]
w_um = 4.0
l_um = 1.0
count = 1

[ota.n_cascode]
w_um = 4.0
l_um = 1.0
count = 1

[ota.sink]
w_um = 2.0
l_um = 4.0
count = 3

[ota.n_reference]
w_um = 2.0
l_um = 4.0
count = 2

[ota.p_reference]
w_um = 2.0
l_um = 4.0
count = 2

[ota.p_reference_feed]
w_um = 2.0
l_um = 4.0
count = 2

[ota.n_cascode_bias]
w_um = 0.42
l_um = 8.0
count = 1

[ota.n_cascode_feed]
w_um = 2.0
l_um = 4.0
count = 1

[ota.p_cascode_bias]
w_um = 0.42
l_um = 8.0
count = 1

[ota.p_cascode_feed]
w_um = 2.0
l_um = 4.0
count = 1

# A third of one output branch with its sink as a diode: its gate is cmref, the CMFB's bias
[ota.replica_tail]
w_um = 2.0
l_um = 4.0
count = 1

[ota.replica_input]
w_um = 3.4
l_um = 2.0
count = 1

[ota.replica_source]
w_um = 2.0
l_um = 4.0
count = 2

[ota.replica_p_cascode]
w_um = 1.33
l_um = 1.0
count = 1

[ota.replica_n_cascode]
w_um = 1.33
l_um = 1.0
count = 1

[ota.replica_sink]
w_um = 2.0
l_um = 4.0
count = 1

# Clock inverters and the NAND gates that give S5 its phase by d; each drives a few femtofarads of switch gates
[logic.inverter]
nmos_w_um = 0.42
nmos_l_um = 0.5
pmos_w_um = 1.0
pmos_l_um = 0.5

[logic.nand]
nmos_w_um = 0.84
nmos_l_um = 0.5
pmos_w_um = 1.0
pmos_l_um = 0.5

# Switched-capacitor CMFB: held capacitors from each output to cmfb, refresh capacitors recharged in phase 1
[cmfb]
unit_w_um = 4.5
unit_l_um = 4.5
held_units = 2
refresh_units = 1

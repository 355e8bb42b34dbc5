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

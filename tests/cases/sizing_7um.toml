# A 7 um record, built apart by make case to show that the array generator follows the record.

[capacitor]
unit_w_um = 7.0
unit_l_um = 7.0
cs1_units = 2
cs2_units = 2
ci_units = 4
dummy_ring = 1

[switch]
nmos_w_um = 1.0
nmos_l_um = 0.5
pmos_w_um = 1.0
pmos_l_um = 0.5

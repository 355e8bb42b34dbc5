Cell results of the provisional sizing
======================================

Figures from ``signoff run signoff/cp_integrator.toml`` of commit c3a316d, on the
extracted cells, sizing record ``sizing/cp_integrator.toml`` (provisional: 4 x 4 um units, Cs1 = Cs2 = 2 and
Ci = 4 units per side, switch devices 1/0.5 um). Limits and their derivation are in doc/cell_limits.rst.
Mismatch was not simulated for these rows.

Layout checks
-------------

drc, lvs and pex pass for cp_tgate and cp_caparray. Areas: cp_tgate 22.0 um2, cp_caparray 2957 um2. pex
gives 4.69 fF of wiring in cp_tgate and 151 fF in cp_caparray (coupling capacitance only; wire resistance is
not extracted).

Capacitor array
---------------

============================ ============= ============ =============== =======
Row                          Limit         tt           worst (corner)  Status
============================ ============= ============ =============== =======
Ci/(Cs1 + Cs2), each side    0.995 - 1.005 1.0027       1.0031 ff_hot   met
Cs1 against Cs2              <= 4 %        0.010 %      0.011 % ff_hot  met
middle node s1top, over Cs1  <= 2 %        13.0/13.9 %  16.3 % ff_hot   missed
middle node s2top, over Cs1  <= 1 %        17.6/18.4 %  21.5 % ff_hot   missed
============================ ============= ============ =============== =======

The two tt figures of a middle node are the p and the n side.

At tt Cs1 is 72.1 fF: 68.9 fF of the kit's MiM model (two units of 2 fF/um2 over (4 + 0.15) um squared) and
3.2 fF of wiring between its own plates, which the test tests/test_hand_calculations.py checks within 1 %.

The two middle-node rows miss by a factor of 8 to 20. The largest couplings at tt, from the bench's
per-coupling print, are s2top_p to s2top_n (7.7 % of Cs1), s1top_p to s1top_n (4.7 %), and each middle node to
vss (3.3 to 4.4 %). The router of this first layout takes every top plate out on a metal4 track in the
channel beside its column and up to a metal3 bus above the array, so each middle node carries about 70 um of
track and a bus that runs 0.6 um from the other side's bus. A middle node with its two units diagonal across
the centre and joined directly would need about 11 um of wire, near 0.5 fF or 0.7 % of Cs1; the next layout
puts the Cs2 pairs at the centre, joins each pair directly, and keeps the p and n middle nodes apart. Until
then both rows stand in signoff/pending with these figures.

Switch
------

=============================== ========== ========= ================= =======
Row                             Limit      tt        worst (corner)    Status
=============================== ========== ========= ================= =======
largest Ron over the range      <= 46 kohm 13.9 kohm 25.4 kohm ss_cold met
open switch, at a and at b      <= 0.58 fF 2.22 fF   2.30 fF ss_hot    missed
closed switch, a and b together <= 2.3 fF  6.45 fF   6.57 fF fs_hot    missed
=============================== ========== ========= ================= =======

The capacitance rows miss at the provisional device size. The extracted devices have 0.29 um2 and 2.58 um of
drain and of source junction each; with the wiring at a (1.0 fF to all other nets) the open switch
already exceeds its limit before any gate overlap is counted. The limits follow from a 2 % share of the
coefficient budget at the smallest Cs1 (doc/cell_limits.rst); the optimiser will trade the switch size
against Cs, and until then both rows stand in signoff/pending with these figures.

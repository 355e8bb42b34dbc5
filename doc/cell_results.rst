Cell results
============

Figures from ``signoff run signoff/cp_integrator.toml`` of commit 1db129e, on the extracted cells, with the
sizing record ``sizing/cp_integrator.toml`` (6.5 x 6.5 um units, Cs1 = Cs2 = 2 and Ci = 4 units per side,
switch devices 1/0.5 um). Limits and their derivation are in doc/cell_limits.rst. Mismatch was not simulated
for these rows.

Layout checks
-------------

drc, lvs and pex pass for cp_tgate and cp_caparray. Areas: cp_tgate 22.0 um2, cp_caparray 3190 um2. pex
gives 4.69 fF of wiring in cp_tgate and 152 fF in cp_caparray (coupling capacitance only; wire resistance is
not extracted).

Capacitor array
---------------

The array is two mirror-image halves, p on the left and n on the right, with a column of dummies between
them and a ring of dummies round both. Each half holds Ci above, Cs1, Cs2 and Ci below, one capacitor to a
row, so Ci and Cs1 + Cs2 share their centroid exactly. Every capacitor of a side leaves on that side's outer
edge, where its switches will sit, along a widened row gap. The top plate's metal4 exit runs over a wider
metal2 exit of its own bottom plate, which takes most of the track's fringe off the substrate. The two middle
terminals leave side by side through a 3.6 um gap between the Cs1 and Cs2 rows, so S6 can join them where
they leave, and Ci leaves through a 2.4 um gap under its lower half. The two halves of Ci meet on a metal4
strap over the middle column and a metal2 strap under their inner column.

============================ ============= ========= =============== =======
Row                          Limit         tt        worst (corner)  Status
============================ ============= ========= =============== =======
Ci/(Cs1 + Cs2), each side    0.995 - 1.005 0.99980   0.99977 ff_hot  met
Cs1 against Cs2              <= 4 %        0.000 %   0.000 %         met
middle node s1top, weighted  <= 2 %        0.588 %   0.676 % ff_hot  met
middle node s2top, weighted  <= 1 %        0.572 %   0.656 % ff_hot  met
============================ ============= ========= =============== =======

The p and n sides read the same, being mirror images. At tt Cs1 is 185.7 fF: 176.9 fF of the kit's MiM
model and 8.8 fF of wiring between its own plates.

The largest couplings of a middle terminal at tt are to vss (0.52 % of Cs1 from each), most of it the exit
through the ring of dummies, and to the Ci plate on the virtual ground next to it (0.36 %), which counts 0.
Taken plain, with every coupling once, both terminals read 0.98 % at tt and 1.12 % at ff_hot, which would
miss the s2top limit at ff_hot. Most of the difference is that coupling to the virtual ground, which returns
charge on the full-scale step (weight -1 in the analysis, counted 0).

The middle-node figures before and after, with the same weighted bench on both layouts:

=================== =========== ================= =========== =================
Layout              s1top tt    s1top worst       s2top tt    s2top worst
=================== =========== ================= =========== =================
4 um, bus router    20.8/25.7 % 30.0 % ff_hot     28.4/33.7 % 39.3 % ff_hot
6.5 um, this one    0.588 %     0.676 % ff_hot    0.572 %     0.656 % ff_hot
=================== =========== ================= =========== =================

The first layout (commit 25ff5ed, 2957 um2) took every top plate out to a metal3 bus above the array; its two
tt figures are the p and the n side. Taken plain, that layout read 13.0/13.9 % and 17.6/18.4 % at tt.

The steps from the first bus-free array to this one, as the weighted s2top figure, were:

- halves of Ci joined by two metal3 columns outside the ring: 1.44 % at tt, with the ratio at 1.00495
  because the parallel columns put 1.8 fF between Ci's plates;
- halves of Ci joined inside the array by straps: 0.96 % at tt;
- guard ring 1 um from the array, exits 0.3 um wide and ending 1.8 um out: 0.97 % at ff_hot;
- the bottom plate's 1 um metal2 under the top plate's exit: 0.90 % at ff_hot;
- exit row gaps of 2.4 um: 0.85 %, and with a 2 um metal2: 0.80 % at ff_hot;
- s1top and s2top side by side in one 3.6 um gap between their rows: 0.66 % at ff_hot, the layout above.

Four changes raised the vss coupling and were dropped, each against 0.93 to 0.96 % at tt: 3.0 um gaps
everywhere (1.00 %), metal3 reaching 0.6 or 1.0 um round the units (1.19 and 1.42 %), exits across the dummies
instead of between them (1.13 %), and the outer dummies' metal3 merged under the exits (1.20 %). Each micron of
exit over open substrate costs about 0.077 fF, almost all of it fringe from the track's edges.

Seven-micron record
~~~~~~~~~~~~~~~~~~~

``make case`` builds the record ``tests/cases/sizing_7um.toml`` (7 x 7 um units) into build/case7 and runs
drc, lvs and the cell rows on it. At commit 1db129e it is clean in drc and lvs, 3566 um2, with the ratio at
0.99977 to 0.99983, s1top at 0.536 % (tt) and 0.614 % (ff_hot), and s2top at 0.521 % and 0.597 %.

Switch
------

=============================== =========== ========= ================= =======
Row                             Limit       tt        worst (corner)    Status
=============================== =========== ========= ================= =======
largest Ron over the range      <= 16.7 kohm 13.9 kohm 25.4 kohm ss_cold missed
open switch, at a and at b      <= 1.52 fF  2.22 fF   2.30 fF ss_hot    missed
closed switch, a and b together <= 6.11 fF  6.45 fF   6.57 fF fs_hot    missed
=============================== =========== ========= ================= =======

All three rows miss at the provisional 1/0.5 um gate. Ron now misses too, because the larger Cs of the 6.5 um
record and the 51 ns time constant leave 16.7 kohm where the first record allowed 46 kohm. Both capacitance
rows relaxed with Cs1, but the extracted devices have 0.29 um2 and 2.58 um of drain and of source junction
each, and with the wiring at a the open switch still exceeds its limit. No single size meets all three (R12
of the design review), so the switches are sized by position, each class with its own rows. Until then the
three rows stand in signoff/pending with these figures.

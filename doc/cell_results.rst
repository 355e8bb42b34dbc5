Cell results
============

Figures from ``signoff run signoff/cp_integrator.toml`` of commit 5d1c589, on the extracted cells, with the
sizing record ``sizing/cp_integrator.toml`` (6.5 x 6.5 um units, Cs1 = Cs2 = 2 and Ci = 4 units per side,
switches sized by position class). The array was drawn again in commit 15a138c; its figures and the passive
coefficient's are from the signoff run of commit 8ba467b. Limits and their derivation are in doc/cell_limits.rst. Mismatch was not
simulated for these rows.

Layout checks
-------------

drc, lvs and pex pass for the five switch cells and cp_caparray. Wire resistance is not extracted, so the Ron
figures leave out the wiring.

============ =========== ================ ================
Cell         Area (um2)  Wiring at a (fF) Wiring at b (fF)
============ =========== ================ ================
sample       18.06       0.431            0.514
middle       16.77       0.381            0.427
join         19.36       0.469            0.464
reference    31.12       1.521            1.516
summing      24.96       0.699            0.976
cp_caparray  3433        \-               \-
============ =========== ================ ================

The wiring figures are the sums of the extracted couplings on each terminal. pex gives 167 fF of coupling in
cp_caparray.

Capacitor array
---------------

The array is two mirror-image halves, p on the left and n on the right, with a column of dummies between
them and a ring of dummies round both. Each half holds Ci above, Cs1, Cs2 and Ci below, one capacitor to a
row, so Ci and Cs1 + Cs2 share their centroid exactly. Every capacitor of a side leaves on that side's outer
edge, where its switches will sit, along a widened row gap. The top plate's metal4 exit runs over a wider
metal2 exit of its own bottom plate, which takes most of the track's fringe off the substrate. The two middle
terminals leave side by side through a 4.4 um gap between the Cs1 and Cs2 rows, so S6 can join them where
they leave, and Ci leaves through a 2.4 um gap under its lower half. The two halves of Ci meet on a metal4
strap over the middle column and a metal2 strap under it, both under or over the dummies. Each gap between two
capacitors of a side holds a metal3 strip of vss, 1.34 um from the plates on both sides, and in the gap of
the middle terminals a metal2 line of vss runs between the two bottom plates' exits.

============================== =============== ========= =============== =======
Row                            Limit           tt        worst (corner)  Status
============================== =============== ========= =============== =======
Ci/(Cs1 + Cs2), each side      0.9975 - 1.0025 0.99997   0.99997 ff_hot  met
outside the middle node        <= 0.25 %       0.047 %   0.054 % ff_hot  met
Cs1 against Cs2                <= 4 %          0.000 %   0.000 %         met
middle node s1top, weighted    <= 2 %          0.705 %   0.810 % ff_hot  met
middle node s2top, weighted    <= 1 %          0.701 %   0.805 % ff_hot  met
============================== =============== ========= =============== =======

The p and n sides read the same, being mirror images. At tt Cs1 is 185.6 fF: 176.9 fF of the kit's MiM
model and 8.7 fF of wiring between its own plates.

Outside the middle node, what is left at tt is 0.042 fF from s1bot to itop and 0.049 fF from ibot to s2bot on
each side, and the signed sum is +0.021 %. Before the strips (commit 162b9f4) the figure was 1.905 % at tt
(doc/cell_limits.rst, Array changes).

The largest couplings of a middle terminal at tt are to vss (0.69 % of Cs1 from each), most of it the exit
through the ring of dummies, and to the Ci plate on the virtual ground next to it (0.26 %), which counts 0.
Taken plain, with every coupling once, both terminals read 0.99 % at tt and 1.14 % at ff_hot, which would
miss the s2top limit at ff_hot. Most of the difference is that coupling to the virtual ground, which returns
charge on the full-scale step (weight -1 in the analysis, counted 0).

The middle-node figures before and after, with the same weighted bench on both layouts:

=================== =========== ================= =========== =================
Layout              s1top tt    s1top worst       s2top tt    s2top worst
=================== =========== ================= =========== =================
4 um, bus router    20.8/25.7 % 30.0 % ff_hot     28.4/33.7 % 39.3 % ff_hot
6.5 um, 162b9f4     0.588 %     0.676 % ff_hot    0.572 %     0.656 % ff_hot
6.5 um, this one    0.705 %     0.810 % ff_hot    0.701 %     0.805 % ff_hot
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
- s1top and s2top side by side in one 3.6 um gap between their rows: 0.66 % at ff_hot, the layout of commit
  162b9f4;
- vss strips between the capacitors of a side, with the gaps beside Ci at 3.2 um and the shared gap at 4.4
  um, and Ci's output join under the middle column: 0.80 % at ff_hot, the layout above. The wider gaps put
  more of the exits over open substrate; the strips hold the couplings outside the middle node
  (doc/cell_limits.rst, Array changes).

Four changes raised the vss coupling and were dropped, each against 0.93 to 0.96 % at tt: 3.0 um gaps
everywhere (1.00 %), metal3 reaching 0.6 or 1.0 um round the units (1.19 and 1.42 %), exits across the dummies
instead of between them (1.13 %), and the outer dummies' metal3 merged under the exits (1.20 %). Each micron of
exit over open substrate costs about 0.077 fF, almost all of it fringe from the track's edges.

Seven-micron record
~~~~~~~~~~~~~~~~~~~

``make case`` builds the record ``tests/cases/sizing_7um.toml`` (7 x 7 um units) into build/case7 and runs
drc, lvs and the cell rows on it. At commit 8ba467b it was clean in drc and lvs, 3823 um2, with the ratio at
0.99995 to 0.99996, the couplings outside the middle node at 0.043 % (tt) and 0.049 % (ff_hot), s1top at
0.643 % and 0.737 %, and s2top at 0.639 % and 0.732 %.

Switches
--------

Each class is a transmission gate of one nfet and one pfet, L = 0.5 um and one finger each, every device in
its own guard ring with the pfet above the nfet. Terminals a and b run straight up their contact columns. On
every class but the reference, terminal a is local interconnect alone with one minimum metal1 landing for the
port, and on the join cell b is too. The facing sides of the two rings carry no contacts, so the runs cross
bare tap. The first drawing took both terminals out to metal1 straps over the rings and had 0.73 fF of wiring
at a of the middle cell, against 0.381 fF now.

============ ========== ============== ================== ===============
Position     Limit      tt             worst (corner)     Status
============ ========== ============== ================== ===============
S1 Ron       91 kohm    15.97 kohm     29.64 ss_cold      met
S2 Ron       91 kohm    27.27 kohm     57.97 ss_cold      met
S3 Ron       45 kohm    13.20 kohm     26.61 ss_hot       met
S4 Ron       45 kohm    11.25 kohm     21.29 ss_hot       met
S5 Ron       7 kohm     2.753 kohm     3.787 ss_hot       met
S6 Ron       28 kohm    11.26 kohm     21.09 ss_cold      met
S7 Ron       15 kohm    5.530 kohm     11.84 ss_cold      met
============ ========== ============== ================== ===============

In phase 2 the worst figures of S5, S6 and S7 add to 36.7 kohm against the 50.27 kohm that the switch tenth
of the time constant allows, and in phase 1 S1 and S3 add to 56.2 kohm and S2 and S4 to 79.3 kohm, against
137.8 kohm.

Capacitance of each class at vdd/2, in fF. The worst is the largest over the seven corners, at ss_hot for
every open figure and at fs_hot for every closed one.

============ ========== ========== ========== ========== ========== ==========
Class        Con tt     Con worst  Coff a tt  Coff a wst Coff b tt  Coff b wst
============ ========== ========== ========== ========== ========== ==========
sample       3.889      3.938      1.204      1.251      1.287      1.334
middle       2.822      2.882      0.930      0.968      0.977      1.014
join         4.694      4.733      1.465      1.522      1.460      1.517
reference    14.56      14.70      4.575      4.738      4.570      4.733
summing      9.528      9.620      2.678      2.786      2.955      3.063
============ ========== ========== ========== ========== ========== ==========

============================================ ========= ======== =============== =======
Row                                          Limit     tt       worst (corner)  Status
============================================ ========= ======== =============== =======
middle cell open at a                        1.52 fF   0.930    0.968 ss_hot    met
join cell, (Con + Coff_b)/4                  1.91 fF   1.538    1.560 ss_hot    met
S7 closed and S4 open, on the virtual ground 15 fF     10.73    10.84 fs_hot    met
============================================ ========= ======== =============== =======

On the middle node the switches weigh 0.75 x 0.968 + 1.560 = 2.29 fF at the worst corners, 1.50 % of the
153.0 fF Cs1 against the 2 % share.

Passive coefficient
~~~~~~~~~~~~~~~~~~~

benches/passive.sp on the extracted array and switches reads k = 0.49267 at tt (k_p 0.50144, k_n 0.48391).
Over the seven corners k lies between 0.49165 (ff_hot) and 0.49369 (ss_cold), inside 0.475 to 0.525 (row
passive_coefficient, met). With ideal capacitors of the extracted array's values, the switches lose 1.190 % at
tt against the formula's 1.184 % (commit 5d1c589). The whole composition loses 1.468 % at tt, against 1.474 %
from the loss formula extended by every coupling of the array (doc/cell_limits.rst, Passive bench). The
array of commit 162b9f4 read k = 0.49865 at tt: its couplings outside the middle node raised k by 0.88 %.

First gate
~~~~~~~~~~

Before the classes, one 1/0.5 um gate served every position. At commit 1db129e it missed all three of its
rows:

=============================== ============ ========== ================= =======
Row                             Limit        tt         worst (corner)    Status
=============================== ============ ========== ================= =======
largest Ron over the range      <= 16.7 kohm 13.9 kohm  25.4 kohm ss_cold missed
open switch, at a and at b      <= 1.52 fF   2.22 fF    2.30 fF ss_hot    missed
closed switch, a and b together <= 6.11 fF   6.45 fF    6.57 fF fs_hot    missed
=============================== ============ ========== ================= =======

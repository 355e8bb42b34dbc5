Limits of the cell rows
=======================

The capacitor array (cp_caparray) and the five switch cells (cp_switch_sample, cp_switch_middle,
cp_switch_join, cp_switch_reference and cp_switch_summing) are signed off on rows of our own, in
``signoff/cp_integrator.toml``, at every locked corner on the extracted layout. Each limit below is a share of
the coefficient or settling budget of the integrator. The capacitances come from the sizing record in force
(``sizing/cp_integrator.toml``: 6.5 um x 6.5 um units, Cs1 = Cs2 = 2 units, Ci = 4 units per side), so the
limits are derived again when the record changes. The shares never change with the record, and a share that
is divided among switch positions is never widened to fit a cell.

MiM units
---------

The kit's model gives a unit C = ca (w + dw)(l + dw).

=========== ============= ======== ==================== ======== ========
MiM corner  ca (fF/um2)   dw (um)  6.5 x 6.5 unit (fF)  Cs1 (fF) Cs (fF)
=========== ============= ======== ==================== ======== ========
low         1.78          0.055    76.5                 153.0    305.9
nominal     2.00          0.150    88.4                 176.9    353.8
high        2.23          0.245    101.5                202.9    405.8
=========== ============= ======== ==================== ======== ========

The low corner belongs to ff_hot and the high one to ss_cold and ss_hot. A limit that scales with Cs1 is taken
at its smallest value, and one that scales with Cs at its largest. The extracted Cs1 is about 9 fF larger,
because the wiring between a capacitor's own plates counts in it. The limits use the kit's figure alone.

Coefficient budget
------------------

The coefficient row allows 0.5 +/- 5 %. We share it as follows.

========================================= ======
Cause                                     Share
========================================= ======
layout and wiring: Ci/(Cs1 + Cs2), and    0.5 %
the couplings outside the middle node
random capacitor mismatch, 3 sigma        0.5 %
finite OTA gain, 1/(A beta) at 60 dB      0.2 %
charge injection                          0.5 %
settling (the settling row)               0.1 %
passive-gain loss in the array            1.0 %
passive-gain loss in the switches         2.0 %
Cs1 against Cs2                           0.05 %
reserve                                   0.15 %
========================================= ======

The coefficient row is measured on the full-scale step with d low. Row step_coefficient applies the same
limits, 0.475 to 0.525, to k of each of the settle bench's two steps, the d-low step and the d-high step
(input at -vfs), each from its settled value. A reference switch that fails in one sense then fails the row
even though the other sense integrates. The row takes no share of its own, since it is the coefficient row
read on the other DAC sense.

Passive-gain loss
-----------------

Let Cs1 = Cs2 = C, and let the middle node carry two kinds of parasitic capacitance. Ca holds no charge from
phase 1, because it sits on the top plate of Cs1 (at vcm in phase 1) or is the channel of S6. Cb sits on the
top plate of Cs2 and is charged to the input in phase 1. Charge conservation on the middle node over the
full-scale step (input at +vfs against the opposite reference) gives

   k = (C/Ci) (2C + Ca/2) / (2C + Ca + Cb)

so the relative loss is about Ca/(4C) + Cb/(2C). A charge held on Cb from phase 1 is partly returned, which
is why Cb costs twice as much as Ca. With Ca = Cb = 5 % of C on each side this reproduces alpha1 = 0.976 and
alpha2 = 0.952 of Section V-B of "Analysis of Thermal Noise and the Effect of Parasitics in the Charge-Pump
Integrator".

Both terms assume that the far end of the parasitic stands still. A coupling to a net that moves on the
full-scale step costs in proportion to the voltage step across it, and a coupling into a virtual ground also
moves the charge that it passes into that integrator. The weights below put both into the terms above.

Weights of the couplings
~~~~~~~~~~~~~~~~~~~~~~~~

On the full-scale step with the input at +vfs, the p side's input is vcm + vfs/2 and its reference vcm - vfs,
and the n side mirrors it. Between the end of phase 1 and the end of phase 2 the nets of the array step by the
following amounts, in units of vfs.

=============================== ====== ======
Net                             p      n
=============================== ====== ======
s1bot (reference plate)         -1.5   +1.5
s1top                           -0.5   +0.5
s2top                           -1     +1
s2bot, itop (virtual ground)    0      0
ibot (output)                   +0.5   -0.5
vss                             0      0
=============================== ====== ======

Ci is drawn with its top plate on the virtual ground and its bottom plate on the output, so that the bottom
plate's larger substrate capacitance loads the OTA output and not the feedback factor.

A coupling Cp from a middle terminal to a net moves the floating middle node by Cp (dV_terminal -
dV_net)/(2C), which takes the same share of the signal charge as Cp (dV_terminal - dV_net)/dV_terminal would
standing still. That ratio is the coupling's weight. A coupling into a virtual ground in phase 2 also passes
Cp times the terminal's step into that integrator. On its own side that adds to the signal charge (a weight of
-2 more), and on the other side it takes from the other integrator's charge (+2 more). Differential, both
sides count, so a coupling between two middle terminals of opposite sides appears in both sides' figures,
each with its own weight, and a coupling into the other side's virtual ground carries the other side's loss in
this side's figure.

=================================== ================ ================
Coupling to                         from s1top       from s2top
=================================== ================ ================
vss                                 1                1
own side's ibot (output)            2                1.5
own side's itop (virtual ground)    -1, counted 0    -1, counted 0
own side's s2bot                    -1, counted 0    own capacitor
own side's s1bot                    own capacitor    -0.5, counted 0
other side's s1bot (reference)      4                2.5
other side's s1top                  2                1.5
other side's s2top                  3                2
other side's s2bot                  3                3
other side's itop (virtual ground)  3                3
other side's ibot (output)          0                0.5
=================================== ================ ================

A coupling that returns charge is counted 0 rather than credited, so the figure is a bound on the loss and
no coupling hides another. The terminal's own capacitor (the wiring between its plates counts in C) and the
other middle terminal of its side, which is the same node in phase 2, are left out. Clock lines couple to the
middle node in the integrator, not in this cell. The passive bench on the extracted array and switches
measures the whole effect by charge and is the reference for these weights.

tests/test_coupling_weights.py puts each coupling of the table, at 1 % of Cs1 and with its mirror image on the
other side, into the behavioural CP integrator and compares the change of the full-scale coefficient with the
weights, before returned charge is counted as 0. The twenty couplings agree within 2 %, the rest being the
second-order term Cp/(2C), and the test allows 5 %.

The Ci plate on the virtual ground sees the terminal's phase-1 step too. In a running integrator that charge
comes back one cycle later, so it is a feedthrough rather than a change of the coefficient, but a one-cycle
step bench does see it. Those couplings are counted at the phase-2 weight above.

Couplings outside the middle node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The weights above follow from one charge rule, which also weighs every other coupling of the array. Between
the end of phase 1 and the end of phase 2, each plate of a coupling Cp gains q = Cp (dV_own - dV_other), the
change of the voltage across it, with the steps of the table above. The plate's node gives that charge up:

- on the virtual ground (itop, and s2bot, which S7 joins to it in phase 2) all of q goes into Ci;
- on the floating middle node, q moves the node by -q/(2C), and Cs2 passes q/2 into Ci;
- on a driven net (s1bot, ibot, vss) the source supplies q, and none of it reaches Ci.

Charge into the p side's Ci adds to its output step of C/Ci vfs, and charge into the n side's Ci adds to its
step of -C/Ci vfs, so it lowers the differential step. Summed over the two plates of one coupling,

   dk/k = (sum over its plates on p of s q  -  sum over its plates on n of s q) / (2C vfs)

where s is the share above (1, 1/2 or 0). The coupling's mirror image on the other side changes k by as much
again. ``coupling_weight`` in figpump/equations.py holds the rule. It gives every weight of the middle-node
table, which tests/test_coupling_weights.py checks for all twenty couplings of that table.

Outside the middle node, only a coupling between a driven net that steps (s1bot by -1.5 vfs, ibot by +0.5 vfs)
and a net of a virtual ground (s2bot or itop, of either side) moves k. Two nets of the virtual grounds both
stand still, and a driven net passes nothing into Ci. As the change of k per Cp/C of a coupling and its mirror
image:

=========================================== ======= ====================================================
Coupling                                    Weight  What it does
=========================================== ======= ====================================================
s1bot to its own side's s2bot or itop       +1.5    the reference plate's step enters its own integrator
s1bot to the other side's s2bot or itop     -1.5    the same step, into the other integrator
ibot to its own side's s2bot                -0.5    the output step fed back in phase 2, like more Ci
ibot to the other side's s2bot or itop      +0.5    the output step, into the other integrator
ibot to its own side's itop                 \-      that is Ci, and counts in Ci/(Cs1 + Cs2)
every other pair, vss included              0
=========================================== ======= ====================================================

tests/test_coupling_weights.py puts each of the nineteen pairs of these nets (on one side, across the sides,
and to vss), at 1 % of Cs1 with its mirror image, into the behavioural CP integrator. The seven that move k
agree with the table within 0.003 % of k, 0.6 % of their weight, and the twelve others move it by at most
0.0014 %. The test allows 5 % of the weight plus 2 % of the coupling's share.

These couplings go both ways, so the array's figure (row caparray_outer_coupling, below) sums their weights as
magnitudes, each side's couplings from its s1bot and ibot over its own Cs1. Every coupling that moves k has
one end on an s1bot or an ibot, so each is read once. With the mirror image counted in each weight, either
side's figure is the whole array's when the halves are mirror images, and a limit on each side bounds the
mean of the two otherwise. The bench prints the signed sum beside it. Magnitudes, because the first array's
two couplings, +1.40 % and -0.45 %, netted to 0.95 % only by chance. Edge couplings grow with a unit's
perimeter and the capacitors with its area, so a smaller unit would not keep them in the same proportion.
The optimiser's k on the schematic does not see them at all. The other figure offered for the row, k with
ideal switches against Cs1/Ci, nets the signs too and adds the middle node's loss, which has rows of its
own.

Capacitor array
~~~~~~~~~~~~~~~

The array's 1 % is split equally between the two middle-node terminals.

- s1top (Ca): Ca/(4 Cs1) <= 0.5 %, so at most 2 % of Cs1 (row caparray_middle1_parasitic).
- s2top (Cb): Cb/(2 Cs1) <= 0.5 %, so at most 1 % of Cs1 (row caparray_middle2_parasitic).

Each figure is the weighted sum of the couplings from that terminal, over Cs1, with the route from the units
to the cell's edge on the switch side included. The bench also prints the plain sum and every single coupling
for the datasheet.

The 0.5 % share of layout and wiring is split in half. The ratio Ci/(Cs1 + Cs2) sets k directly, so its
0.25 % gives 0.9975 to 1.0025 (row caparray_ratio). The couplings outside the middle node take the other
0.25 %: their weighted sum, as magnitudes over Cs1, must be at most 0.25 % (row caparray_outer_coupling).

A mismatch delta between Cs1 and Cs2 only changes the series capacitance Cs1 Cs2/(Cs1 + Cs2), by delta^2/4,
because the stack passes the same charge through both. A 0.05 % share allows delta = 4.5 %, and the row
caparray_split_mismatch is set at 4 %.

Size of the unit
~~~~~~~~~~~~~~~~

The switches on the middle node set the smallest Cs1. Near-minimum S2, S3 and S6 (0.42 um devices) with
about 1 fF of wiring per terminal weigh about 2.6 fF in the sum of the switch loss below, which is 2.6 % at
Cs1 = 100 fF against the 2 % share (R15 of the second round of the design review). Cs1 must then be at least
130 fF at the low MiM corner. The same finding gives the range as about 130 to 190 fF, within which current
and settling still fit their budgets. A larger Cs raises CL/beta, and with it the gm and slew current.

A 6.5 um unit gives 153 fF at the low corner, 18 % above 130 fF, and 177 fF nominal. A 6 um unit would leave
no margin (131 fF) and a 7 um unit would pass 190 fF at the nominal corner (205 fF). The record takes 6.5 um.

Switches
~~~~~~~~

In phase 2 the middle node carries S3 open (on the Cs1 side, Ca), S2 open (on the Cs2 side, Cb) and S6
closed. The terminal of S6 on the Cs2 side holds its phase-1 charge (Cb), and the rest of its closed-switch
capacitance does not (Ca). With one gate at every position the loss is

   Coff/(4C) + Coff/(2C) + Coff/(2C) + (Con - Coff)/(4C) = Coff/C + Con/(4C)

The first division gave each term 1 %. At the smallest Cs1 of 153.0 fF:

- open switch, each of a and b: Coff <= 0.01 Cs1 = 1.53 fF, set at 1.52 fF (row tgate_off_capacitance);
- closed switch, a and b together: Con <= 0.04 Cs1 = 6.12 fF, set at 6.11 fF (row tgate_on_capacitance).

Ron x Coff of one gate
~~~~~~~~~~~~~~~~~~~~~~

One gate must meet the open-switch row at the low MiM corner and the Ron row (16.7 kohm, Settling budget
below) at the high one. Both limits scale with the unit, so their product does not:

   Ron Coff <= (5.1 ns / (3 Cs_high/4)) (0.01 Cs1_low) = 34 ps x Cs1_low/Cs1_high = 25.6 ps

for the 6.5 um unit (16.7 kohm x 1.52 fF = 25.4 ps as set). The extracted 1/0.5 um gate of the first record
has 25.4 kohm at ss_cold and 2.30 fF at ss_hot (doc/cell_results.rst, commit 1db129e), 58 ps, more than
twice the allowed product. A narrower gate lowers Coff and raises Ron by about the same factor, and the
drain junctions and the wiring at a do not shrink with the width, so no size meets both rows (R12 of the
second round of the design review).

The positions do not need both. S2 and S3 sit on the middle node but carry charge only in phase 1, whose
window has no OTA in it. S5 and S7 carry the phase-2 charge but sit on a driven node and on the virtual
ground. Only S6 is on both, and it takes the largest part of the phase-2 switch time constant. The switches
are therefore five cells, one per position class:

============ ========= ================================================ ======================
Class        Positions Terminal a in the integrator                     nfet / pfet W (um)
============ ========= ================================================ ======================
sample       S1, S4    bottom of Cs1 (S1), bottom of Cs2 (S4)           0.42 / 0.84
middle       S2, S3    top of Cs2 (S2), top of Cs1 (S3): middle node    0.42 / 0.42
join         S6        top of Cs1, and b on the top of Cs2              0.42 / 1.26
reference    S5        bottom of Cs1                                    1.5 / 4.0
summing      S7        bottom of Cs2, and b on the virtual ground       1.0 / 2.5
============ ========= ================================================ ======================

Every device has L = 0.5 um and one finger, which gives the smallest drain junction that the kit draws.

Middle-node capacitance by position
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same 2 % of the coefficient is divided by position. Let Coff_a be the open capacitance of a middle cell
at a, and Con and Coff_b those of the join cell closed and open at b. The loss is

   (Coff_a/4 + Coff_a/2 + (Con + Coff_b)/4) / C <= 2 %

that is 3.06 fF of weighted capacitance at Cs1 = 153.0 fF. The first division, regrouped by position, gives
the middle class 0.75 % and the join cell 1.25 %, and the rows keep that split:

- middle cell, open at a: (3/4) Coff_a <= 0.75 % of 153.0 fF, so Coff_a <= 1.53 fF, set at 1.52 fF as
  before (row switch_middle_off_capacitance);
- join cell: (Con + Coff_b)/4 <= 1.25 % of 153.0 fF = 1.91 fF (row switch_join_capacitance).

Each figure is taken at vdd/2 with the cell's own wiring. The wiring from the cells to the array waits for the
integrator's layout.

Virtual-ground capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~

In phase 2 the closed S7 and the open S4 (at a, on the bottom of Cs2) load the virtual ground. They cost no
passive gain but lower the feedback factor, so they are counted in beta and paid for in gm, not in the switch
tenth of the time constant. The plan budgets gm of at least 10 uS at ss_hot. ``figpump model design --cs1
202.9 --ci 405.8`` (high MiM, the other inputs at their defaults) needs 9.64 uS with 5 fF of virtual-ground
wiring and 9.98 uS with 20 fF, so 20 fF fits the budget. We give the switches 15 fF and leave 5 fF to the
wiring (row switch_virtual_ground_capacitance, S7 closed plus S4 open at a).

Settling budget
---------------

The optimiser holds the settling error to 0.02 % in the 476 ns window from the rising edge of p2d to the
falling edge of p2. The output first slews for about 77 ns, until its error is about 0.2 V, and the linear
part then has 399 ns to come down by ln(0.2 V/(0.02 % of 0.4 V)) = 7.8 time constants. The phase-2 time
constant must therefore stay under 51 ns. We give the switches a tenth of it, 5.1 ns. In phase 2, S5, S6 and
S7 are in series with the stack Cs/4, so (R5 + R6 + R7) Cs/4 <= 5.1 ns, and at the largest Cs of 405.8 fF
the three together may have 50.27 kohm.

The first division gave each of them a third, Ron <= 16.76 kohm, set at 16.7 kohm (row tgate_ron), over the
range from vdd/2 - vfs to vdd/2 + 1.5 vfs. In phase 1, S1 and S3 put 2 Ron in series with Cs1, which is
6.8 ns at that Ron and far inside the sampling window.

Phase-2 Ron by position
~~~~~~~~~~~~~~~~~~~~~~~

By position, S6 takes most of the 50.27 kohm, because it must stay small on the middle node. S5 is on a
driven node and can be wide. S7 gets twice the share of S5, because its width costs virtual-ground
capacitance:

========== ========= ======================================================== ==================
Position   Ron       Range of the row                                         Row
========== ========= ======================================================== ==================
S5         7 kohm    the larger of the two references, vdd/2 - vfs and + vfs  switch_s5_ron
S6         28 kohm   the middle node, vdd/2 +/- vfs/2                         switch_s6_ron
S7         15 kohm   the virtual ground with its kick, vdd/2 +/- 0.3 V        switch_s7_ron
========== ========= ======================================================== ==================

The sum is 50 kohm. Each range is where the switch carries the charge of the linear settling. S5 sits at one
reference. The middle node ends at the mean of the reference and vdd/2, within vdd/2 +/- vfs/2, and stays
there once S5 has joined the stack. The first division's upper end, vdd/2 + 1.5 vfs, is reached only by the
floating bottom of Cs1 before S5 closes. The virtual ground kicks at p2d and is back near vdd/2 when the
linear part starts, so the plan's 0.3 V kick bounds it.

Phase-1 Ron by position
~~~~~~~~~~~~~~~~~~~~~~~

In phase 1, S1 and S3 charge Cs1, and S2 and S4 charge Cs2. Both pairs conduct from the rise of p1d to the
fall of p1, which with the plan's 5 ns of non-overlap and 2 ns from p1 to p1d is 476.3 ns, as in phase 2.
The same 0.02 % target needs ln(5000) = 8.5 time constants, so the time constant may be 55.9 ns. The
switches take half of it, 27.96 ns, and leave the rest to the source that drives the input and vcm. At
the largest Cs1 of 202.9 fF each pair may have 137.8 kohm:

========== ========= ================================================ ==================
Position   Ron       Range of the row                                 Row
========== ========= ================================================ ==================
S1         91 kohm   the input, vdd/2 +/- vfs/2                       switch_s1_ron
S3         45 kohm   vdd/2                                            switch_s3_ron
S2         91 kohm   the input, vdd/2 +/- vfs/2                       switch_s2_ron
S4         45 kohm   vdd/2                                            switch_s4_ron
========== ========= ================================================ ==================

The positions on the input take two thirds of each pair, because their range holds the peak of a
transmission gate's Ron, where neither device is fully on.

Rows replaced
~~~~~~~~~~~~~

The ratio's row first held the whole 0.5 % of layout and wiring (0.995 to 1.005), on the view that Ci/(Cs1 +
Cs2) was all that layout and wiring change. The couplings outside the middle node are layout and wiring too,
so caparray_ratio narrows to 0.9975 to 1.0025 in the same change that adds caparray_outer_coupling at 0.25 %.
The share stays 0.5 %.

The rows of the division by position replace the three rows of the first division in the same change:
switch_middle_off_capacitance and switch_join_capacitance replace tgate_off_capacitance and
tgate_on_capacitance, and switch_s1_ron to switch_s7_ron replace tgate_ron. The shares are those of the first
division, the 2 % of the coefficient and the tenth of the phase-2 time constant, now divided by position. The
phase-1 rows are new, since the first division only noted that phase 1 was far inside its window, and the
virtual-ground row is new, counted in beta.

Common-mode window
------------------

The outputs must stay where the OTA's gain meets the ota_gain row. The ota bench moves both outputs together
away from vcm with its ideal common-mode loop, the inputs held at vcm, and finds the level above and below vcm
at which the differential DC gain falls to 60 dB (the headroom, doc/ota_design.rst, Output swing). Both outputs
at one level is the harder case, since each half circuit then sits at the extreme. The full-scale step moves one
output by k vfs = 0.4 V, the largest excursion that the benches drive, so the common mode may take what is left.
With our 20 % design margin the window on each side is

   window = 0.8 (headroom - k vfs)

The narrowest windows are at ss_hot, 267 mV above vcm and 456 mV below, and at fs_hot, 281 and 470 mV. The
window follows its corner and its sample, since every command bench runs the ota bench on the same header and
netlist.

Rows of the cm bench
~~~~~~~~~~~~~~~~~~~~

The cm bench (doc/integrator_design.rst, Common mode in steady operation) runs the integrator as a first-order
loop and holds four margins at zero or above at every corner:

=================== ==================================================================================
Row                 Figure
=================== ==================================================================================
cm_headroom_high    headroom above vcm less the highest level of either output over the run
cm_headroom_low     headroom below vcm less the depth of the lowest level of either output
cm_window_high      window above vcm less the higher converged offset plus 3 sigma
cm_window_low       window below vcm less 3 sigma less the lower converged offset
=================== ==================================================================================

The converged offsets are the output common mode less vcm at the end of phase 1 and of phase 2 of the last
period before the step of vcm. Sigma is the spread of the replica's offset, cmfb - cmref at the balance. The
switched-capacitor CMFB passes it to the output common mode with a gain of 1, so it is taken from an operating
point and not from the transient. The cm bench runs forty copies of cp_ota, each balanced by an ideal
common-mode loop, in one operating point with the kit's mismatch switched on at the corner's fixed seed, so
each corner has its own sigma. At tt the copies give 6.74 mV and signoff's 40 fixed-seed samples of the ota
bench 6.12 mV (tests/test_cm.py holds the two within 2/3 to 3/2).

Ratio of the common mode
~~~~~~~~~~~~~~~~~~~~~~~~

In phase 2 each refresh capacitor, charged to vcm - cmref in phase 1, shares its charge with the held
capacitors of its side. A common-mode error then falls each period by

   held / (held + refresh) = 2 / (2 + 1) = 0.667

for the record's two held units and one refresh unit per side. The units are equal, so the MiM corner does not
move the ratio. Row cm_follow_ratio holds the ratio at which the common mode follows a 20 mV step of vcm
within 10 % of it, 0.600 to 0.733. A CMFB whose refresh path is dead reads 1, because its held capacitors keep
their charge and only leakage moves cmfb.

The bench fits the ratio by least squares to the deviations of the common mode at the end of phase 1 from its
converged value, over the six periods after the step, in which the deviation falls from 20 mV to about 3 mV.
Before the step it runs 16 periods from the release of rst. At the row's upper limit of 0.733 a deviation from
reset falls to 0.7 % of itself in 16 periods, about 0.04 mV of the 5.5 mV that the worst corner converges
to, and 0.2 mV of the 33.5 mV of the CMFB before commit 30e3c25.

Passive bench
-------------

benches/passive.sp composes the extracted cp_caparray with the extracted switch cells of both sides, in both
phases at 1.024 MHz. A gain of 10^6 across each Ci stands in for the OTA and a switch resets each Ci in the
first phase 1. Both are bench-only elements. The p side samples vdd/2 + vfs/2 and takes vdd/2 - vfs in phase
2, and the n side mirrors it. The bench prints k = differential output step/(2 vfs) from the release of the
reset to 1 ns before p2 falls, and k_p and k_n of each side. Row passive_coefficient holds k to the
coefficient's limits, 0.475 to 0.525, at every corner. The two sides differ by 0.0175 at tt (k_p 0.501, k_n
0.484 in the signoff run of commit 8ba467b), which is the common-mode part of the charge that the switches
inject, and the differential k cancels it.

tests/test_passive.py compares the bench with the loss formula. On stand-ins with Cs1 = Cs2 = 100 fF, Ci =
200 fF and ideal switches, Ca = Cb = 10 fF on each side give a loss of 6.82 %, where Cb counted once would
give 4.5 %, and Ca on p with Cb on n checks that each side reads its own parasitic. On the extracted switches
at tt, with ideal capacitors of the extracted array's values, the loss is compared with Ca and Cb from the
switch bench (Ca = Coff_a of S3 plus Con - Coff_b of S6, Cb = Coff_a of S2 plus Coff_b of S6). At tt
(commit 5d1c589) the switches lose 1.190 % on the bench against 1.184 % predicted.

The same comparison on the whole extracted array and switches takes the loss formula with the switches' Ca
and Cb, and multiplies its k by one plus the sum of every coupling of the array at its weight, middle node and
outside it alike, with the analysis's signs (tests/test_passive.py, test_whole_loss_on_extracted_cells). It is
a prediction, so no coupling is counted 0 here. The test allows a tenth of the predicted loss, as the
comparison of the switches alone does.

On the array of commit 162b9f4 the middle-node formula predicted a loss of 1.60 % at tt, and the bench read
0.29 % (k = 0.4986). Two couplings of the array acted outside the middle node: 1.73 fF between the bottom
plates of Cs1 and Cs2, which passes the reference plate's 1.5 vfs step into the virtual ground in phase 2
(+1.40 % of k), and 1.66 fF from the output plate of Ci to the bottom of Cs2 (-0.45 %). The extended formula
gives 0.31 % on that array, but its outer figure was 1.905 % at tt (2.19 % at ff_hot), far over the 0.25 %.

Array changes
~~~~~~~~~~~~~

Each attempt was drawn by a variant of layout/cp_caparray.tcl, extracted by Magic with the commands of
signoff's extraction, and weighed with the table above at tt (Cs1 = 185.66 fF).

=================================================== ========= =============================================
Array                                               Outer, tt What is left
=================================================== ========= =============================================
commit 162b9f4                                      1.905 %   s1bot to s2bot 1.73 fF, ibot to s2bot 1.66 fF
1. Ci's output join under the middle column of      1.109 %   s1bot to s2bot 1.31 fF, from the two metal2
   dummies; a metal3 strip of vss in each gap                 exits of the bottom plates 0.4 um apart
   between two capacitors of a side, the gaps
   beside Ci widened to 3.2 um
2. as 1, with a metal2 line of vss between those    0.047 %   s1bot to itop 0.04 fF, ibot to s2bot 0.05 fF
   exits, which narrow from 1.4 to 1.3 um
3. as 2, with the shared gap at 4.4 um, not 3.6 um  0.047 %   the same, with 7.38 fF from s2bot to vss
                                                              against 8.73 fF
=================================================== ========= =============================================

The third is the array now (commit 15a138c). Runs of parts of it show what each part does: the output's join
moved alone, 1.434 % (Ci's lower row still faced Cs2 across 1.6 um, 0.82 fF); the 4.4 um gap without the
metal2 line, 0.484 %; the gaps beside Ci at 3.2 or 4.8 um without their strips, 0.145 % and 0.103 %.

What it costs, at tt: the middle-node figures rose from 0.588 % and 0.572 % to 0.705 % and 0.701 % (0.810 % and
0.805 % at ff_hot, against 2 % and 1 %), because the wider gaps put more of the exits over open substrate.
s2bot to vss rose from 4.55 to 7.38 fF and itop to vss from 8.68 to 9.89 fF, both on the virtual ground in
phase 2. With 4 fF more of virtual-ground wiring, ``figpump model design --cwire 24`` needs 9.57 uS of gm against
9.47 uS. Ci's output gains 5.9 fF to vss, from its join under the dummies' metal3. The array grows from 3190 to
3433 um2.

No row holds the array's part of the virtual-ground capacitance. The 5 fF that the virtual-ground budget
leaves to the wiring (Virtual-ground capacitance, above) is less than itop's 9.89 fF to vss alone, which was
8.68 fF before this change. At the high MiM corner, with S7 and S4 (10.84 fF) and itop's 9.89 fF as the
wiring and s2bot's 7.38 fF as a 4.2 % plate, ``figpump model design --cs1 202.9 --ci 405.8 --cwire 20.7
--plate 4.2`` needs 10.18 uS, against the plan's 10 uS at ss_hot. The OTA gives 19.96 uS there (``figpump ota
ss_hot``).

On the array now the bench reads a loss of 1.468 % at tt (k = 0.49267), where the extended formula predicts
1.474 %. At the seven corners the two agree within 0.017 % of loss, the largest at fs_cold (1.455 % against
1.472 %), with the predictions taken from the benches' logs of the signoff run of commit 8ba467b.

Earlier records
---------------

The first record had 4 um units (Cs1 of 58.5 fF at the low corner), so the switch rows allowed 0.58 fF open,
2.3 fF closed and 46 kohm, the last from a 56 ns time constant that left out the slew. Its middle-node rows
counted every coupling once.

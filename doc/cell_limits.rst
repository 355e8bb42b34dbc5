Limits of the cell rows
=======================

The capacitor array (cp_caparray) and the transmission gate (cp_tgate) are signed off on rows of our own, in
``signoff/cp_integrator.toml``, at every locked corner on the extracted layout. Each limit below is a share of
the coefficient or settling budget of the integrator. The capacitances come from the sizing record in force
(``sizing/cp_integrator.toml``: 6.5 um x 6.5 um units, Cs1 = Cs2 = 2 units, Ci = 4 units per side), so the
limits are derived again when the record changes. The shares never change with the record.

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
Ci/(Cs1 + Cs2) from layout and wiring     0.5 %
random capacitor mismatch, 3 sigma        0.5 %
finite OTA gain, 1/(A beta) at 60 dB      0.2 %
charge injection                          0.5 %
settling (the settling row)               0.1 %
passive-gain loss in the array            1.0 %
passive-gain loss in the switches         2.0 %
Cs1 against Cs2                           0.05 %
reserve                                   0.15 %
========================================= ======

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

Capacitor array
~~~~~~~~~~~~~~~

The array's 1 % is split equally between the two middle-node terminals.

- s1top (Ca): Ca/(4 Cs1) <= 0.5 %, so at most 2 % of Cs1 (row caparray_middle1_parasitic).
- s2top (Cb): Cb/(2 Cs1) <= 0.5 %, so at most 1 % of Cs1 (row caparray_middle2_parasitic).

Each figure is the weighted sum of the couplings from that terminal, over Cs1, with the route from the units
to the cell's edge on the switch side included. The bench also prints the plain sum and every single coupling
for the datasheet.

The ratio Ci/(Cs1 + Cs2) sets k directly, so its 0.5 % share gives 0.995 to 1.005 (row caparray_ratio).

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
capacitance does not (Ca). The loss is then

   Coff/(4C) + Coff/(2C) + Coff/(2C) + (Con - Coff)/(4C) = Coff/C + Con/(4C)

We give each term 1 %. At the smallest Cs1 of 153.0 fF:

- open switch, each of a and b: Coff <= 0.01 Cs1 = 1.53 fF, set at 1.52 fF (row tgate_off_capacitance);
- closed switch, a and b together: Con <= 0.04 Cs1 = 6.12 fF, set at 6.11 fF (row tgate_on_capacitance).

Settling budget
---------------

The optimiser holds the settling error to 0.02 % in the 476 ns window from the rising edge of p2d to the
falling edge of p2. The output first slews for about 77 ns, until its error is about 0.2 V, and the linear
part then has 399 ns to come down by ln(0.2 V/(0.02 % of 0.4 V)) = 7.8 time constants. The phase-2 time
constant must therefore stay under 51 ns. We give the switches a tenth of it, 5.1 ns. In phase 2, S5, S6 and
S7 put 3 Ron in series with the stack Cs/4, so 3 Ron Cs/4 <= 5.1 ns. At the largest Cs of 405.8 fF this gives
Ron <= 16.76 kohm, set at 16.7 kohm (row tgate_ron). In phase 1, S1 and S3 put 2 Ron in series with Cs1,
which is 6.8 ns at that Ron and far inside the sampling window.

Ron is taken over the range the switches see, from vdd/2 - vfs (the lowest input) to vdd/2 + 1.5 vfs (the
peak of the middle node when the reference joins the stack), which is 0.7 to 2.7 V at the 3.0 V corners.

Earlier records
---------------

The first record had 4 um units (Cs1 of 58.5 fF at the low corner), so the switch rows allowed 0.58 fF open,
2.3 fF closed and 46 kohm, the last from a 56 ns time constant that left out the slew. Its middle-node rows
counted every coupling once.

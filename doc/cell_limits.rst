Limits of the cell rows
=======================

The capacitor array (cp_caparray) and the transmission gate (cp_tgate) are signed off on rows of our own, in
``signoff/cp_integrator.toml``, at every locked corner on the extracted layout. Each limit below is a share of
the coefficient or settling budget of the integrator. The capacitances come from the sizing record in force
(``sizing/cp_integrator.toml``: 4 um x 4 um units, Cs1 = Cs2 = 2 units, Ci = 4 units per side), so the
limits are derived again when the record changes.

MiM units
---------

The kit's model gives a unit C = ca (w + dw)(l + dw).

=========== ============= ======== ================ ======== ========
MiM corner  ca (fF/um2)   dw (um)  4 x 4 unit (fF)  Cs1 (fF) Cs (fF)
=========== ============= ======== ================ ======== ========
low         1.78          0.055    29.3             58.5     117.0
nominal     2.00          0.150    34.4             68.9     137.8
high        2.23          0.245    40.2             80.4     160.7
=========== ============= ======== ================ ======== ========

The low corner belongs to ff_hot and the high one to ss_cold and ss_hot. A limit that scales with Cs1 is taken
at its smallest value, and one that scales with Cs at its largest.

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

Capacitor array
~~~~~~~~~~~~~~~

The array's 1 % is split equally between the two middle-node terminals.

- s1top (Ca): Ca/(4 Cs1) <= 0.5 %, so at most 2 % of Cs1 (row caparray_middle1_parasitic).
- s2top (Cb): Cb/(2 Cs1) <= 0.5 %, so at most 1 % of Cs1 (row caparray_middle2_parasitic).

Each figure is the capacitance from that terminal to every net other than its own capacitor's bottom plate
and the other middle terminal, which is the same node in phase 2. The bench also prints every single
coupling for the datasheet.

The ratio Ci/(Cs1 + Cs2) sets k directly, so its 0.5 % share gives 0.995 to 1.005 (row caparray_ratio).

A mismatch delta between Cs1 and Cs2 only changes the series capacitance Cs1 Cs2/(Cs1 + Cs2), by delta^2/4,
because the stack passes the same charge through both. A 0.05 % share allows delta = 4.5 %, and the row
caparray_split_mismatch is set at 4 %.

Switches
~~~~~~~~

In phase 2 the middle node carries S3 open (on the Cs1 side, Ca), S2 open (on the Cs2 side, Cb) and S6
closed. The terminal of S6 on the Cs2 side holds its phase-1 charge (Cb), and the rest of its closed-switch
capacitance does not (Ca). The loss is then

   Coff/(4C) + Coff/(2C) + Coff/(2C) + (Con - Coff)/(4C) = Coff/C + Con/(4C)

We give each term 1 %. At the smallest Cs1 of 58.5 fF:

- open switch, each of a and b: Coff <= 0.01 Cs1 = 0.58 fF (row tgate_off_capacitance);
- closed switch, a and b together: Con <= 0.04 Cs1 = 2.3 fF (row tgate_on_capacitance).

Settling budget
---------------

The optimiser holds the settling error to 0.02 % in the 476 ns window from the rising edge of p2d to the
falling edge of p2. That takes ln(5000) = 8.5 time constants, so the phase-2 time constant must stay under
56 ns. We give the switches a tenth of it, 5.6 ns. In phase 2, S5, S6 and S7 put 3 Ron in series with the
stack Cs/4, so 3 Ron Cs/4 <= 5.6 ns. At the largest Cs of 160.7 fF this gives Ron <= 46 kohm (row
tgate_ron). In phase 1, S1 and S3 put 2 Ron in series with Cs1, which is 7.4 ns at that Ron and far inside
the sampling window.

Ron is taken over the range the switches see, from vdd/2 - vfs (the lowest input) to vdd/2 + 1.5 vfs (the
peak of the middle node when the reference joins the stack), which is 0.7 to 2.7 V at the 3.0 V corners.

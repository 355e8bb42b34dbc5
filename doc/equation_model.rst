Equation model
==============

``figpump/equations.py`` models one side of the CP integrator and of the conventional integrator: the
coefficient, the loading and feedback factor in phase 2, the settling budget, and the input-referred noise.
The optimiser and the equation-against-ngspice tests build on it. ``figpump model`` prints the paper's two
noise tables and the figures of a design point against the locked specification. Equation numbers, tables
and sections below are those of "Analysis of Thermal Noise and the Effect of Parasitics in the Charge-Pump
Integrator".

Loading in phase 2
------------------

The sampling capacitance seen from the virtual ground is Cs/4 for the CP stack (Cs1 = Cs2 = Cs/2 in series)
and Cs for the conventional integrator. With Cvg the total on the virtual ground besides Ci and Cext the total
on the output besides Ci,

   beta = Ci/(Ci + Cvg),   CL = Cext + Ci Cvg/(Ci + Cvg)

which with no other load are equations (3) and (4). A capacitance Cm on the CP middle node makes the stack
Cs2 (Cs1 + Cm)/(Cs1 + Cs2 + Cm). Cvg holds the stack, the input pair's gate, the
virtual-ground wiring and, for the CP integrator only, the substrate capacitance of the Cs2 bottom plate,
which the plan turns to the virtual ground. Cext holds the load, the CMFB capacitors, the OTA's output node
and the Ci bottom plate. The required gm is w(-3dB) CL/beta (equation (2)).

Noise
-----

Two methods give the noise, and they agree at the paper's point.

The closed form is equations (6) to (8) for the charge added to Ci per cycle (sampled, phase-2 switches,
OTA), turned into input-referred noise by equations (9) to (11). It assumes a large OTA output resistance
and no capacitance beside the integrating ones.

The switched-network model takes each phase as a linear RC network with the OTA as a transconductance with
16kT/(3 gm) at its input. That is the paper's figure for one side, so the differential OTA noise is twice the
input pair's own, as if the current sources added as much as the pair. Nodes joined only by closed switches form islands, whose charge the phase conserves.
Each phase is long against its time constants, so it ends settled, plus a stationary fluctuation that
follows from a Lyapunov equation on the subspace where the island charges are zero. The figure is the
variance of the charge that the last phase-2 switch (S7, or S4 of the conventional integrator) delivers
into the virtual-ground node per cycle. That node is isolated through phase 1, so this is the per-cycle
increment of the charge it holds, the quantity that the plan uses to avoid the virtual-ground noise of two
cycles (design review, R2). Each phase erases the fluctuation of the one before, so the increments are white
and the in-band part is the total divided by the oversampling ratio. The model refers it to the input with
the input-path gain it computes itself, so parasitics that lower the passive gain raise the noise. A
differential figure is twice the single-sided one. The network model can also take noise sources made of
Gaussian samples held for a fixed step, as the behavioural bench makes them (doc/behavioural_bench.rst).

With real loads the switch part is far above the closed form. Equation (7) lets the switch noise vanish as
gm falls, because with no load the virtual ground then floats. A load on the output holds the virtual ground
through Ci, and the switches charge the stack against it. The design figures below therefore come from the
network model.

Table I
~~~~~~~

``figpump model table1`` at commit 435cc6a (Cs = 8 pF, Ron = 200 ohm, 300 K, OSR 128):

============ ========= =============== ============== ============== ============ =================
Integrator   gm (mA/V) equation (dBV)  network (dBV)  paper calc.    paper sim.   equation - calc.
============ ========= =============== ============== ============== ============ =================
CP           2         -110.60         -110.60        -110.5         -110.6       -0.10 dB
conventional 8         -110.75         -110.75        -110.6         -110.7       -0.15 dB
============ ========= =============== ============== ============== ============ =================

Both lie within 0.3 dB of the paper's calculated column, and the network model agrees with the equations
within 0.01 dB, part by part, at gm of 0.5, 2 and 8 mA/V (tests/test_equations.py).

Table II
~~~~~~~~

Section V-A does not give Ron, the load or the place of each parasitic. We take Ron = 200 ohm as in Table I,
no load, the bottom-plate parasitic on the bottom of Cs1 and of Cs2, a quarter of it on each top plate at the
middle node, and 20 fF at each switch terminal. Two switches meet at each plate node and one at the virtual
ground. The row without parasitics has no switch parasitics either, because the paper's figure for it comes
from a run with none. ``figpump model table2`` at commit 435cc6a (gm = 0.5 mA/V, Rout = 2 Mohm):

================ ============== ============ ================ ========
Bottom plate (%) network (dBV)  paper (dBV)  network - paper  k
================ ============== ============ ================ ========
0                -110.40        -110.3       -0.10 dB         0.4999
1                -110.12        -110.1       -0.02 dB         0.4952
5                -109.71        -109.7       -0.01 dB         0.4916
10               -109.24        -109.1       -0.14 dB         0.4872
20               -108.41        -108.2       -0.21 dB         0.4786
================ ============== ============ ================ ========

The figures rise with the parasitic and lie within 0.21 dB of the paper's simulations.

Passive gain
~~~~~~~~~~~~

With Ca on the top plate of Cs1 and Cb on that of Cs2, charge conservation on the middle node gives
alpha1 = (2C + Ca)/(2C + Ca + Cb) for the input path and alpha2 = 2C/(2C + Ca + Cb) for the DAC path. At 5 %
they are 0.976 and 0.952, as in Section V-B. The full-scale coefficient is their mean times C/Ci, the loss
formula of doc/cell_limits.rst. The network model gives the same from its own charges.

Settling budget
---------------

The window runs from the rising edge of p2d to the falling edge of p2, a half period less 5 ns of
non-overlap at each end and 2 ns from p2 to p2d: 476.3 ns at 1.024 MHz.

On the full-scale step (input at +vfs against the opposite reference) the driven plate steps by 2 vfs at p2d
in the CP integrator and by vfs in the conventional one. In the CP integrator p2 has already joined the
middle node while the bottom of Cs1 floats, which lifts that bottom plate to twice the sampled input before
the reference arrives. The OTA cannot respond at once, so the virtual ground kicks by the capacitive divider
of the stack against Cvg and Ci in series with Cext, and the output follows it through Ci, the wrong way.
The output then slews with I = r gm until its error is r/beta, and settles exponentially from there, where r
is the ratio of slew current to gm that the OTA's bias sets (0.13 V in the plan's 1.3 uA and 10 uS). The gm
that fits the window is

   gm = (CL/T) ((Vslew - r/beta)/r + ln((r/beta)/e)/beta)

with e the allowed error, 0.02 % of the output step as the plan sets for the design. The slewing charge is
the slew distance times CL, of which (Vslew - r/beta) CL is carried at the full slew current. The OTA is
taken as a hard current limit. An input pair with a tanh law leaves slewing more gently, and ends with more
error at the same gm. At the review's point
(R5: a 99 fF pair, 185 fF beside Ci on the output, 5 fF on the virtual ground) the model gives beta 0.565,
CL/beta 481 fF, a 0.320 V kick, 0.166 V the wrong way and 0.566 V of slew on 272 fF, 9.5 uS, 74 ns of
slewing and a 50.5 ns time constant, all within the review's rounding of its own figures. The plan's kick
of about 0.3 V and 77 ns of slew belong to that 99 fF pair. At the design point below, with the record's
39.9 fF pair and 130 fF of CMFB, the kick is 0.47 V, the slew takes 120 ns, and the time constant must be
46 ns.

Design point
------------

``figpump model design`` reads the noise limit, the band and sampling rate, the temperature of the noise row,
the load, vfs, the settling limit, the coefficient and supply-current rows and the tt corner from
``signoff/cp_integrator.limits.toml``. Cs1 and Ci come from the sizing record, each a whole number of MiM units
at the kit's nominal area capacitance and edge bias (2 fF/um2 over (6.5 + 0.15) um squared, 88.45 fF a unit).
The CMFB load comes from the record's CMFB units in the same way, Ron from the record's switches and the input
pair's gate from the operating point of the record's OTA. The other inputs have these defaults per side, and
an option overrides any input within its range. The command prints where each input came from.

====================== ============ ============== ==================================================
Input                  Default      Range          Source of the default
====================== ============ ============== ==================================================
Cs1 = Cs2, Ci          record       1 to 60000 fF  2 and 4 units of 6.5 um in the record in force
input pair gate        record       0 to 60000 fF  cgg of one side's input pair at the OTA's operating
                                                   point at tt, see below
CMFB on each output    record       0 to 60000 fF  the held and refresh units of the record's CMFB, which
                                                   both lie on an output in phase 2
OTA output node        10 fF        0 to 60000 fF  estimate until the OTA is drawn
virtual-ground wiring  20 fF        0 to 60000 fF  5 fF of wiring as in the review's R5, and 15 fF for S7
                                                   closed and S4 open, the limit of their row
                                                   (doc/cell_limits.rst)
extra on s1top, s2top  0 fF         0 to 60000 fF  none until given
MiM bottom plate       3 %          0 to 99 %      metal3 to substrate by the kit's extraction rules
Ron                    record       0.01 to 1000   a third of S5 + S6 + S7, see below
                                    kohm
slew current over gm   0.13 V       0.03 to 1 V    the plan's 1.3 uA and 10 uS
settling target        0.02 %       0.0001 to 10 % the plan's design target
OTA bias               4 uA         0 to 100 uA    the bias branches and replica (3 uA) and ibias (1 uA)
                                                   of the OTA design
output load            100 fF       0 to 60000 fF  the specification
====================== ============ ============== ==================================================

The ranges hold what the model can stand for. 60 pF is the MiM of the whole 0.03 mm2 core area at 2 fF/um2,
so no capacitance of the design can exceed it, and below 1 fF a capacitor is smaller than the wiring of its
plates. I/gm of one input device lies between n kT/q in weak inversion, about 0.03 V, and (Vgs - Vt)/2 in
strong inversion, under 1 V on this supply. Ron runs from 10 ohm, below any contact and via stack, to
1 Mohm, over thirty times the weakest switch of the record. A value outside its range is refused with the
option, the value and the range.

The default Ron is a third of the phase-2 series path, because the noise model puts three equal resistances in
phase 2. The command writes the record's five switch schematics into its run folder (``--runs``, default
``build/model_design``) and runs ``benches/switches.sp`` on them at the tt corner, 3.3 V and 27 C. Each of S5,
S6 and S7 gives its largest Ron over the range of its row. At commit b8e513a the record gives
2.75 + 11.26 + 5.53 kohm, so Ron is 6.51 kohm.

The default input pair gate is the cgg of one input device at the operating point of the OTA bench, times
the count of the pair on one side. The command writes the record's cp_ota schematic into the same run folder
and runs the bench's operating point at the tt corner of the limits, as ``figpump ota tt`` does. Note that cgg
leaves out the gate-drain overlap, which the folding node's gain multiplies, so the input capacitance measured
at 1 MHz is higher, 49 fF per side at tt (OTA design, Loop in phase 2).

The default CMFB load is the held units and the refresh unit of one side, because in phase 2 the refresh unit
lies across the held ones and each output carries all of them (Integrator design, Common-mode feedback). A
figure from the record outside the range of its option ends the run with an error that names the record.

In a run of the work tree on top of 2232a76 the record gives 2 x 19.97 fF of gate, so 39.9 fF, and
3 x 43.25 fF of CMFB, so 129.7 fF. Both benches together take about 8 s. Given --cs1, --ci, --cgate, --ccmfb
and --ron, the command reads no record and runs no bench.

Ron enters the noise only. The settling figures take the OTA alone, as if the switches were closed with no
resistance. This holds while the switches settle within the window on their own, which the noise model
assumes as well, since it takes each phase as settled. The command therefore checks that the longest switch
time constant, 2 Ron Cs1 in phase 1 of the CP integrator and 2 Ron Cs in the conventional one, stays within
window / ln(1/target), 55.9 ns at the default target. It prints the time constant beside the limit and refuses
a design past it.

The report closes with the rows of the specification that the model's figures bear on, each with its verdict
for both integrators:

- coefficient: k of the network model, against 0.475 to 0.525;
- noise: the differential in-band noise of the network model, against the row's 150 uV;
- supply_current: four times the slew current of one side plus the bias, against the row's 25 uA. In the
  folded cascode each folding source carries the whole tail, which is twice the slew current of a side. The
  clock logic and the switches' gate charge are not counted;
- settling: the design target, against the row's 0.1 %. The gm is solved so that the error at the end of the
  window is the target, so the model gives no settling error of its own. The row reads ``target`` instead of
  ``met``, and FAIL where the target lies above the limit.

The command exits with status 1 when either design misses a row and names the rows missed, and with 0 when
none is missed. The --json form exits in the same way.

At the record's design point, with every input at its default (run of the work tree on top of 2232a76):

=========================== ========= ============
Figure                      CP        conventional
=========================== ========= ============
Cs1 + Cs2, or Cs            353.8 fF  342.0 fF
beta                        0.697     0.630
CL/beta                     512.8 fF  815.2 fF
virtual-ground kick         0.471 V   0.463 V
wrong-way output step       0.276 V   0.336 V
slew distance               0.676 V   0.736 V
slewing charge              241.7 fC  377.7 fC
gm needed                   11.17 uS  17.83 uS
slew current needed         1.45 uA   2.32 uA
supply current              9.81 uA   13.27 uA
time constant               45.9 ns   45.7 ns
slewing time                120.5 ns  117.2 ns
noise, differential in band 19.4 uV   19.4 uV
=========================== ========= ============

Every row is met and the command exits with 0. At --cs1 1 the noise is 261.8 uV against the 150 uV row, the
CP coefficient is 0.0028 and the conventional supply current 43.8 uA, and the command exits with 1.

A design that the model cannot solve, whether it is refused by the switch check, breaks the arithmetic or
gives a figure that is not finite, ends in one line that names the options at fault. The command sets every
given option to its default, which must solve, and then gives the options back one at a time, keeping each
where the design still solves. The options left are named, for example ``--ron 1000 kohm, which at its
default can be solved``. A design that fails even with every input at its default names the record.

Every report of the command, and of ``model table1`` and ``table2``, starts with the commit, marked dirty when
the work tree differs from it, and the path and sha256 of each file it read. The --json form carries the
same under ``trace``.

The runs quoted below, all made before the switches were sized by position, had 5 fF on the virtual ground
and a default Ron of 14 kohm, the extracted 1/0.5 um gate of the first switch at tt. They also took 30 fF
for the input pair's gate and 75 fF of CMFB on each output, the defaults of that time, and they judged no
noise row.

At the plan's first point, ``--cs1 100 --ci 200`` with the other defaults (commit 435cc6a; the same figures
at d6f146d), the CP integrator has beta 0.694 and CL/beta 363 fF, inside the plan's 350 to 500 fF. Note that
the lower end depends on the CMFB and plate figures. With the review's 85 fF beside Ci and no plate
capacitance the same point gives 349 fF. The 0.431 V kick leaves 0.620 V of slew and 156 fC of slewing
charge, and the window needs 7.7 uS and 1.0 uA. The differential in-band noise is 25.6 uV, far below the
150 uV row, and the smallest Cs that the row allows at the worst factor of equation (10) is 6.7 fF per side.
The behavioural bench's design case is this point.

At the record's 176.9 fF Cs1 and 353.8 fF Ci (commit d6f146d) the larger Ci lifts beta to 0.733 and CL/beta
to 396 fF. The kick grows to 0.556 V, and the window needs 9.1 uS and 1.19 uA of slew current, against the
plan's budget of 10 uS and 1.3 uA at ss_hot. The noise falls to 19.5 uV.

Middle-node parasitics are zero unless given (--ca, --cb), and the MiM corners are not applied. The settling
step takes the middle node's capacitance only as a load on the stack and leaves out the charge that it
carries from phase 1.

Current saving at equal noise
-----------------------------

The conventional integrator is sized to the CP design's noise: its Cs is found by bisection with
Ci = 2 Cs, each candidate with the gm that its own window needs and the noise at that gm. The OTA current
follows gm at a fixed ratio of slew current to gm. ``figpump model design --cs1 100 --ci 200`` at commit
435cc6a:

=================== ================== ============ ============ ==================
Case                conventional Cs    gm, CP       gm, conv.    ratio conv. / CP
=================== ================== ============ ============ ==================
specified load      191.6 fF           7.68 uS      11.51 uS     1.50
no external load    195.1 fF           4.99 uS      8.67 uS      1.74
capacitors only     198.4 fF           1.99 uS      5.40 uS      2.72
=================== ================== ============ ============ ==================

At the record's capacitors (commit d6f146d) the conventional Cs is 344.3 fF, and the three ratios are 1.73,
1.98 and 2.71. With the record's gate and CMFB loads and Ron (run of the work tree on top of 2232a76) it is
342.0 fF, and the ratios are 1.60, 1.77 and 2.72. At 100 fF Cs1 the ratio with the load is at the top of the
plan's 1.2 to 1.5. The record's larger capacitors make the fixed load a smaller part of CL and move the ratio above that range. Even with
the capacitors alone it stays below the paper's 4, because the CP integrator slews a larger step on its
plate (2 vfs against vfs) and the settling budget is partly slewing, which does not scale with CL/beta
alone. The stretch row asks for
3. The saving study will sweep the load and the noise target.

Not modelled
------------

- Flicker noise and the excess thermal noise of the folded cascode's current sources. The OTA has 16kT/(3 gm)
  only.
- Charge injection and clock feedthrough.
- Ron that changes with the signal. Each switch has one fixed resistance.
- Finite OTA gain, except through Rout where it is given.

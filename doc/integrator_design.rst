Integrator design
=================

cp_integrator is the fully differential CP integrator of Fig. 1 of "Analysis of Thermal Noise and the Effect
of Parasitics in the Charge-Pump Integrator", built from the cells of the sizing record: cp_caparray, the
five switch classes, cp_ota, the switched-capacitor CMFB cp_cmfb, and the logic gates cp_inverter and cp_nand.
Each side samples its input on Cs1 and Cs2 in phase 1 and stacks them onto Ci in phase 2, with the reference
at the bottom of the stack. ``figpump netlist`` writes every cell, the top cell included, and every element is
a kit device. The cell has no layout yet, so its rows run on the schematic.

========== ========= ==========================================================================
Port       Direction Function
========== ========= ==========================================================================
inp, inn   input     differential input, common mode at vcm
refp, refn input     DAC levels, vcm + vfs and vcm - vfs
d          input     DAC bit, held through phase 2; high gives refp to the p side, so the DAC
                     subtracts a positive output
outp, outn output    integrator output; inp - inn = +vfs with d low steps outp - outn by 2 k vfs
vcm        input     common-mode reference
ibias      input     1 uA sunk into the block
rst        input     reset, high: shorts each Ci, ties the virtual grounds to vcm and cmfb to cmref
p1, p1d    input     phase 1 and its delayed copy
p2, p2d    input     phase 2 and its delayed copy
vdd, vss   supply    3.0 to 3.6 V
========== ========= ==========================================================================

All logic inputs swing from vss to vdd.

Clocks
------

The bench drives the four clock lines with 1 ns edges. Within one period of 976.56 ns (fs = 1.024 MHz) the
edges are:

======== ============== ================
Clock    Rises at       Falls at
======== ============== ================
p1       5 ns           half - 5 ns
p1d      7 ns           half - 3 ns
p2       half + 5 ns    period - 5 ns
p2d      half + 7 ns    period - 3 ns
======== ============== ================

Here half is 488.28 ns. The two phases never overlap: 10 ns pass from the fall of p1 to the rise of p2 and
from the fall of p2 to the rise of p1, and 8 ns from the fall of p1d or p2d to the rise of the other phase.
S3 and S4 open on p1, 2 ns before S1 and S2 open on p1d, so the charge that they
inject does not depend on the input. S6 and S7 close on p2 and join the stack to the virtual ground before
S5 brings the reference on p2d. The settling window runs from the rising edge of p2d to the falling edge of
p2, half - 12 ns = 476.3 ns, which is the window of the settling budget in doc/cell_limits.rst.

The complements are made inside by inverters. S5 needs p2d and d together: a NAND of p2d and d, and another
of p2d and the complement of d, each followed by an inverter, give the two pairs s5_up and s5_down and their
complements. On the p side s5_up closes the switch to refp and s5_down the one to refn, and the n side is the
other way round. Each gate drives up to about 20 fF of switch gate, so the inverter is 0.42/0.5 um nfet and
1.0/0.5 um pfet and the NAND has 0.84/0.5 um nfets in series.

Switches
--------

Each side has the seven switches of the plan, S5 twice, and two reset switches. Terminal a is on the
capacitor side.

========= ========= ========================================== =========
Switch    Clock     Connects                                   Class
========= ========= ========================================== =========
S1        p1d       input to the bottom of Cs1                 sample
S2        p1d       input to the top of Cs2                    middle
S3        p1        top of Cs1 to vcm                          middle
S4        p1        bottom of Cs2 to vcm                       sample
S5 (two)  p2d and d bottom of Cs1 to refp or refn              reference
S6        p2        top of Cs1 to top of Cs2                   join
S7        p2        bottom of Cs2 to the virtual ground        summing
reset     rst       virtual ground to the output (across Ci)   middle
reset     rst       virtual ground to vcm                      middle
========= ========= ========================================== =========

The two reset switches put their open capacitance at a, about 0.95 fF each at vdd/2 (the middle class's
middle_coff_a_ff), on the virtual ground. The 1.9 fF come out of the 5 fF that doc/cell_limits.rst leaves to
the virtual ground's wiring.

Reset
-----

rst gives every node that only capacitors hold a DC path: the virtual grounds go to vcm, each Ci is shorted,
so the outputs sit at vcm too, and cmfb goes to cmref. With the clocks in phase 1 every middle node and
bottom plate is driven as well, so the operating point is defined. The settle bench starts p1 and p1d high at
t = 0, not in the gap before the first rising edge, so its operating point is taken with rst high in phase 1.

Common-mode feedback
--------------------

cp_cmfb is the usual switched-capacitor loop. Two held units run from each output to cmfb, the gate of the
OTA's sinks. One refresh unit per side is charged to vcm - cmref in phase 1 and laid across the held units
in phase 2, so over the cycles the held units come to vcm - cmref and the output common mode to vcm plus
cmfb - cmref. The units are 4.5 x 4.5 um MiM, 43.2 fF at the nominal corner, so each output carries 86.5 fF of
held capacitance in phase 1 and 130 fF in phase 2 besides cload. Every top plate faces cmfb, so the bottom
plates' substrate capacitance loads the outputs and vcm and not the sinks' gates. The eight refresh switches
are the middle class. The ones on the output and vcm side of each unit open on p2 and p1, and the ones on the
cmfb and bias side on p2d and p1d, 2 ns later. A dummy switch of the same class on each side, shorted on cmfb
and clocked against p2d, takes back the charge that the cmfb side leaves there (Cause of the offset, below).

========== ================================= =========
Switch     Connects                          Clock
========== ================================= =========
xs_vcm     bottom of the refresh unit to vcm p1
xs_bias    top of the refresh unit to cmref  p1d
xs_out     bottom of the refresh unit to out p2
xs_cmfb    top of the refresh unit to cmfb   p2d
xd_cmfb    cmfb to cmfb, the dummy           p2db
========== ================================= =========

The bias is cmref, the gate of the replica of doc/ota_design.rst, and not ibias. Referred to ibias, cmfb had
to sit 1.6 to 5.0 mV above its bias before the output branches balance, and the output common mode with it.
That figure is from a scratch copy of the ota bench on the cells of commit 88ac54d, which is not kept.
Referred to cmref, cmfb balances 0.25 to 0.54 mV below it, the balance_mv of the committed ota bench over the
seven corners (doc/ota_design.rst, Output swing).

cmfb is reset by an nfet alone, 0.84/0.5 um, because at cmfb's level of about 0.9 V no pfet conducts. A dummy
nfet of half its width, with drain and source on cmfb and its gate on the complement of rst, takes back the
channel and overlap charge that the reset nfet leaves on cmfb when rst falls. The sinks' gates and the held
units hold that charge, and the loop can move cmfb back to its balance only by moving the outputs, so a
femtocoulomb on cmfb is about 6 mV of output common mode. With a middle-class transmission gate in place of the
nfet and its dummy, the settle bench read 2.4 mV at tt and 4.1 mV at ff_hot at its first measured edge. With
the nfet and dummy it read 0.5 and 1.6 mV in the same bench. Those four figures are from scratch runs of the
settle bench on scratch copies of the cells, which are not kept. The committed cells read 0.3 and 1.3 mV in
the settle bench's final form.

The release of rst must also come well after the last clock edge. When rst fell 5 ns after the falling edge
of p2, the refresh switches' charge was still on cmfb and the output common mode stood 14 mV off at tt
through the next phase 1. That was a scratch run on the schematic, with the replica and a transmission gate
as the CMFB's reset, and its deck is not kept. The settle bench therefore releases rst 200 ns into phase 1.

Common mode in steady operation
-------------------------------

The output common mode just after reset is not the one the integrator runs at. Each period the refresh
switches leave charge on cmfb, the loop can return cmfb to its balance only by moving the outputs, and the
output common mode converges to an offset of its own by held/(held + refresh) = 2/3 per period (design review
R27). The cm bench measures that state.

benches/cm.sp runs cp_integrator as a first-order loop. A comparator of the bench samples the sign of
outp - outn 2 ns before p2 falls and hands it to d 20 ns into the next period, after p2d has fallen, so d
holds through every phase 2 and both DAC senses are used while the state stays bounded. The input is
0.13 vfs differential about vcm, which keeps the state from returning exactly to zero. rst is held for two
periods and released 200 ns into the third, as in the settle bench, and the first decision is taken at the end
of the first period after the release. After 16 periods the bench steps vcm, and with it the inputs and
references, by 20 mV and runs 6 more. For every period it prints the output common mode less vcm 1 ns before
p1 and before p2 fall, and cmfb - cmref at the end of phase 2, and for the whole run the highest and lowest
level of each output less vcm.

``python -m figpump cm`` is the bench that signoff runs. At each corner it runs the ota bench on the same
header and netlist for the window, benches/cm_spread.sp for the spread of the replica's offset, and then
benches/cm.sp, and prints the converged offsets of the last period before the step, the ratio at which the
common mode follows the step, the extremes, and the margins of the rows that doc/cell_limits.rst derives
(Common-mode window). A corner takes about 30 s on one core, of which the transient at a 1 ns step is
about 14 s and the forty copies about 15 s.

Figures from ``signoff run`` at commit 30e3c25, on the schematic (mV, except the ratio):

======= ========= ========= ======= ====== ====== ===== ===== ====== ======
Corner  offset at offset at cmfb -  high   low    ratio sigma window window
        end of p1 end of p2 cmref                             above  below
======= ========= ========= ======= ====== ====== ===== ===== ====== ======
tt      4.56      4.24      -0.33   313.4  -316.9 0.666 6.74  530    663
ss_cold 0.00      -0.35     -0.35   316.9  -326.1 0.662 6.38  485    585
ss_hot  2.44      2.21      -0.37   314.2  -315.5 0.666 7.12  267    456
ff_hot  3.59      3.92      -0.37   308.0  -314.3 0.667 7.22  545    722
sf_cold 5.51      3.39      -0.21   313.1  -319.8 0.661 6.41  504    595
fs_cold 0.35      0.85      -0.45   313.1  -318.2 0.666 6.46  489    595
fs_hot  2.55      2.81      -0.47   310.7  -313.6 0.667 7.21  281    470
======= ========= ========= ======= ====== ====== ===== ===== ====== ======

Every row of the bench is met at every corner. The least margins are at ss_hot: 242.9 mV in the window above
vcm, where the offset of 2.4 mV and three sigma of 21.4 mV leave most of the 267 mV, and 419.2 mV of headroom
above the highest output. The largest offset is 5.5 mV at the end of phase 1 at sf_cold, where it was 33.5 mV
at ff_hot before the change. The ratio reads 0.661 to 0.667 against 0.667 by the capacitors. cmfb stays within
0.5 mV of cmref, as design review R27 found, because the loop restores cmfb by moving the outputs.

Before its switches were reordered, the CMFB of commit c2d91cd gave these figures (``signoff sim
signoff/cp_integrator.toml cm`` on the work tree on top of commit c2d91cd, on the schematic, mV except the
ratio):

======= ========= ========= ======= ====== ====== ===== ====== ====== ======
Corner  offset at offset at cmfb -  high   low    ratio sigma  window window
        end of p1 end of p2 cmref                              above  below
======= ========= ========= ======= ====== ====== ===== ====== ====== ======
tt      16.69     4.13      -0.33   320.7  -315.3 0.663 6.74   530    663
ss_cold 9.48      0.99      -0.35   321.8  -324.8 0.649 6.38   485    585
ss_hot  10.58     1.34      -0.37   318.6  -313.7 0.665 7.12   267    456
ff_hot  33.46     13.30     -0.37   324.8  -307.2 0.666 7.22   545    722
sf_cold 12.26     0.60      -0.21   318.4  -322.1 0.657 6.41   504    595
fs_cold 11.90     3.46      -0.46   319.0  -315.7 0.666 6.46   489    595
fs_hot  12.33     2.71      -0.47   315.8  -311.3 0.664 7.21   281    470
======= ========= ========= ======= ====== ====== ===== ====== ====== ======

Every row was met then too. The least margins were at ss_hot, 234.8 mV in the window above vcm and 414.8 mV
of headroom above the highest output, and the largest offset was 33.5 mV at the end of phase 1 at ff_hot. The
ratio read 0.649 to 0.666.

Cause of the offset
~~~~~~~~~~~~~~~~~~~

The cause was found by a second method: scratch runs with the charge of one group of switches taken out. Each
is a 30-period run at tt from reset, with the input at vcm and d alternating each period, on the cells of
commit efe46db, and reads the common mode less vcm 1 ns before p1 and before p2 fall, averaged over periods 26
to 29. A switch taken out is an ideal voltage-controlled switch with no capacitance, in a scratch copy of the
cells only. The decks were scratch decks and are not kept. The run reproduced the offsets of design review R27,
+18.54 / +5.97 mV at tt and +32.06 / +13.52 mV at ff_hot, by 0.66 per period.

================================================ ====================
Switches without charge                          End of p1 / p2 (mV)
================================================ ====================
none                                             +18.54 / +5.97
the eight refresh switches                       +3.50 / +2.23
the eight, and S6 and S7                         -0.38 / -0.38
the reset nfet and its dummy alone               +18.61 / +6.04
xs_cmfb alone                                    +15.89 / +12.16
xs_bias alone                                    +9.75 / -2.96
================================================ ====================

- The channel and overlap charge of the refresh switches makes about 15 of the 18.5 mV.
- With S6 and S7 without charge as well, the common mode sits at cmfb - cmref, the OTA's balance against the
  replica, from the release on. With the refresh switches as built, S6 and S7 alone take off only 0.5 mV. We
  read this as the step that S6 and S7 put on the outputs when p2 falls, which the refresh units carry away
  because they open on the same edge, but did not probe it further.
- The reset nfet and its dummy only set where the convergence starts.

The attempts changed cp_cmfb alone in the same runs (end of phase 1 / end of phase 2, mV):

==================================================== ================ ================
Attempt                                              tt               ff_hot
==================================================== ================ ================
as built                                             +18.54 / +5.97   +32.06 / +13.52
cmfb and bias sides open first                       +15.42 / +6.70   +27.21 / +13.51
output and vcm sides open first                      +16.10 / +3.59   +23.15 / +5.35
dummy on cmfb in antiphase to xs_cmfb                +6.31 / +5.87    +13.56 / +13.35
cmfb side first, dummy on cmfb                       +3.05 / +6.51    +8.36 / +13.11
output side first, dummy on cmfb                     +3.98 / +3.58    +5.36 / +5.66
output side first, nfet dummy on cmfb                -2.78 / +3.61    -3.69 / +5.75
output side first, dummy on cmfb, two refresh units  +2.33 / +1.73    +2.97 / +2.90
dummies on cmfb and on each refresh top              -21.61 / -21.59  -26.61 / -26.36
nfet-only switches on the cmfb side                  +22.12 / +5.98   +37.25 / +13.67
two refresh units                                    +15.53 / +2.90   +25.51 / +6.85
three refresh units                                  +14.51 / +1.84   +23.22 / +4.51
==================================================== ================ ================

With the output and vcm sides open first, the far plate of the refresh unit floats when the cmfb and bias
sides open, so nearly all of their channel charge goes to cmfb or to the bias and little stays on the unit. The
unit then carries little charge in and out, and what lands on cmfb is a fixed charge that a dummy of the same
size, clocked in antiphase, takes back. The two phases then read within 0.4 mV of each other. With the cmfb
side first, the charge splits between cmfb and the unit's top, and the share changes with the corner. Dummies
on the refresh tops overcorrect, since only about a third of the bias switch's charge stays there and the
switches are already at the smallest gate. More refresh units divide what the units carry but lower the ratio
(0.50 with two) and cost 24 ns of the settling margin at tt.

We took the output side first with a dummy on cmfb. The cmfb and bias sides of the refresh switches move to p2d
and p1d, which cp_integrator already has with their complements, and each side gets a middle-class dummy on
cmfb. cp_cmfb gains four ports and two switches. On the settle bench at tt the scratch cells read the same
error_pct (0.000126 %), 2 nA more supply current and 240.3 ns to 0.1 % against 240.5 ns.

Sizing record
-------------

Every number of the sizing record must be finite and lie between a floor and a ceiling. A record that breaks
one is refused before any schematic is written, with a one-line error that names the record, the table and
key, the value, the limits and their reason. The sizes take their limits from the kit under PDK_ROOT, read
when the record is loaded. The MiM limits hold for the units of both [capacitor] and [cmfb].

========================== ======= ======= ===============================================
Keys                       Floor   Ceiling Source
========================== ======= ======= ===============================================
nmos_w_um, pmos_w_um, w_um 0.42 um 100 um  model bins of nfet_g5v0d10v5 and pfet_g5v0d10v5
nmos_l_um, pmos_l_um, l_um 0.5 um  20.2 um model bins of nfet_g5v0d10v5 and pfet_g5v0d10v5
unit_w_um, unit_l_um       2 um    30 um   defaults of Magic's cap_mim_m3_1 generator
========================== ======= ======= ===============================================

The transistor limits are the range that both of the kit's model sets bin. The pm3 models that the kit's
ngspice library loads bin W and L up to 100 um, and the combined models that our benches load bin W up to
1010 um but L only up to 20.2 um. Outside either range ngspice stops with "could not find a valid modelname".
A scratch operating point at tt showed it: 20/100 um fails on the combined models and 101/1 um on the pm3
ones, while 100/20.2 um runs on both. On the installed kit both sets bin the range without gaps, for both
devices.

Every size, of a transistor or a MiM unit, must also lie on the kit's manufacturing grid. The grid is read
from the GDS output style of the kit's Magic technology file, its gridlimit in the units of its scalefactor,
5 nm on the installed kit. A width of 0.4234 um used to be accepted, and its cell passed DRC and LVS only
because LVS compares sizes to within 1 %. Such a size is now refused, with the two nearest sizes on the grid.

Every count has a floor of 1 and a ceiling set by the core_area row of the locked limits, 30000 um2. The
plates of one capacitor, or the gates of one OTA group, counted on both sides where the cell has a set on
each, must not alone cover more than the core area. Such a count cannot give a cell that meets the row even
with no spacing or wiring. The OTA groups with a set on each side are input, source, p_cascode, n_cascode and
sink. A mistyped count such as 1000000 is then refused before anything is written, although one group of the
smallest device can still reach about 143000 instances.

============================== =================================== ==================================
Keys                           Ceiling                             Reason
============================== =================================== ==================================
cs1_units, cs2_units, ci_units 30000 um2 / (2 unit_w_um unit_l_um) both sides' units of [capacitor]
held_units, refresh_units      30000 um2 / (2 unit_w_um unit_l_um) both sides' units of [cmfb]
count, group on each side      30000 um2 / (2 w_um l_um)           both sides' gates of the group
count, every other group       30000 um2 / (w_um l_um)             the gates of the group
dummy_ring                     1 (floor 0)                         the array generator draws one ring
============================== =================================== ==================================

Each ceiling is rounded down to a whole count. At the record's 6.5 um units a capacitor may hold 355 units,
and at the largest unit 16. The ceilings hold each key alone, and the core_area row judges the laid-out
total. ``figpump netlist`` further refuses a dummy_ring other than 1 and counts that the array cannot draw.

``figpump netlist`` writes into cells/ only from the project's record. Another record (the 7 um case of make
case, for one) must be given a folder of its own with --cells, since the committed cells would otherwise
hold its schematics.

Settle bench
------------

benches/settle.sp holds rst for two periods from the operating point and releases it 200 ns into the third
period, whose phase 2 is measured. It takes two steps, each the full-scale step of the specification,
2 k vfs = 0.8 V differential with k = 0.5. In the first the input is at +vfs (inp at vcm + vfs/2, inn at
vcm - vfs/2) with d low, and in the second at -vfs with d high, so the reference switches of both senses
settle a full-scale step. For each step the bench reads the differential output 1 ns before p2 rises, which
is the first measured edge, and at the falling edge of p2. A second run, the same in every point but with a
phase 2 of 10 us, gives the settled value, and error_pct is the difference of the two end values over the
settled step. idd_ua is the mean current from vdd over one period from the release of rst, the bias current
included, since the bench's 1 uA source draws it from vdd.

settle_ns is the time from the rising edge of p2d (its crossing of vdd/2) after which the error of the
differential output stays under 0.1 % of the settled step. The settled run is the window run up to the window's
end, so the time is read on it, up to the settled sample, and a step that settles after the window closes still
gets a time. The search must end at the settled sample, because the falling edge of p2 kicks the differential
output by up to 0.8 mV within the next nanosecond (seen at ss_cold). settle_ns has no row of its own. It is the
margin of the settling row, which the error at the window's end, a few microvolts, does not show.

The bench prints every figure once for each step, the d-low step first, and signoff judges each value, so
settling and supply_current hold for both steps.

signoff runs the bench as the command ``figpump settle``. The command runs the ota bench on the header and
netlist that signoff gives it, for the common-mode window of the corner or sample (Limits of the cell rows,
Common-mode window). It then runs benches/settle.sp with that window's window_high_mv and window_low_mv as
parameters, each bench in its own folder under the run's folder, and prints the figures and the window used.
Any failure ends in one line on stderr and a non-zero exit.

A run fails with a one-line error when:

- window_high_mv or window_low_mv is not given (the deck has no default for either), or is not above zero and
  below the distance from vcm to the rail,
- the output common mode less vcm at the first measured edge of either step is above +window_high_mv or below
  -window_low_mv, since the outputs would then leave the range in which the OTA's gain holds,
- the settled step is under half of a full-scale step, as when the integrator does not integrate at all or
  the sense of d is reversed.

Each step's two runs take the same time step of 0.5 ns, gmin of 1e-15 S and reltol of 1e-5. A corner takes 40
to 42 s on one core in signoff sim, of which the ota bench takes 0.5 s, where one step took 19 to 20 s. With
the simulator's default gmin of 1e-12 S on every junction, the open switches leak picoamperes into the middle
nodes, and the 10 us run drooped by about 9 uV per microsecond (design review R20). error_pct then read 0.004
to 0.0125 % over the corners, nearly all of it droop, which adds to the window's error at some corners and
cancels it at others. With gmin at 1e-15 S the long run stays within 2 uV of its value at 476 ns for the whole
10 us at tt.

The window's own error is then a few microvolts, at the resolution of the simulation. At the default reltol of
1e-3 it read 0.00025 to 0.0064 % over the corners, and at fs_hot it moved from 0.0064 to 0.00025 % when the
step went from 0.5 to 0.1 ns in both runs. At reltol 1e-5 it reads 0 to 3 uV, and at tt the same 1 uV for steps
of 0.2, 0.5 and 1 ns. Either way the row is met by more than a factor of 15, and at reltol 1e-5 by a factor
of 250. A step of 0.1 ns in one run and 0.5 ns in the other read 0.044 % in an earlier form of the bench, so
both runs must take the same step.

Figures
-------

From ``signoff run`` at commit 30e3c25, on the schematic of cp_integrator, with cload = 100 fF and
vfs = 0.8 V. The window is the one the command took from the ota bench of the same run, and output_cm_mv is
read at the first measured edge. step_k is the settled step over 2 vfs, of the sign of the step.

======= ====== ============= ============== =========== ========== ====== ================= ===========
Corner  Step   error_pct (%) settle_ns (ns) idd_ua (uA) step_v (V) step_k output_cm_mv (mV) Window (mV)
======= ====== ============= ============== =========== ========== ====== ================= ===========
tt      d low  0.00013       239.6          10.20       0.7945     0.4966 -0.71             +530/-663
tt      d high 0.00000       239.6          10.20       -0.7945    0.4966 -0.71
ss_cold d low  0.00025       250.7          10.03       0.7956     0.4973 -1.41             +485/-585
ss_cold d high 0.00013       250.7          10.03       -0.7956    0.4973 -1.42
ss_hot  d low  0.00025       302.9          10.19       0.7952     0.4970 -1.89             +267/-456
ss_hot  d high 0.00013       302.9          10.19       -0.7952    0.4970 -1.89
ff_hot  d low  0.00000       238.9          10.40       0.7935     0.4960 -0.25             +545/-722
ff_hot  d high 0.00013       238.9          10.40       -0.7935    0.4960 -0.25
sf_cold d low  0.00025       222.1          10.05       0.7951     0.4969 -0.42             +504/-595
sf_cold d high 0.00013       222.1          10.05       -0.7951    0.4969 -0.42
fs_cold d low  0.00025       224.8          10.07       0.7947     0.4967 -1.69             +489/-595
fs_cold d high 0.00013       224.8          10.07       -0.7947    0.4967 -1.68
fs_hot  d low  0.00000       273.1          10.23       0.7944     0.4965 -1.90             +281/-470
fs_hot  d high 0.00000       273.1          10.23       -0.7944    0.4965 -1.91
======= ====== ============= ============== =========== ========== ====== ================= ===========

settling (at most 0.1 %) is met at every corner in both steps, worst 0.00025 % (2 uV) at fs_cold and three
other corners, at the resolution of the simulation. The d-high step settles within 0.01 ns of the d-low step at
every corner, and its error differs from the d-low step's by at most a microvolt. The time to 0.1 % gives the
margin that the error does not: 239.6 ns at tt and 302.9 ns at ss_hot, the worst corner, 173 ns before the
window of 476.3 ns closes. supply_current (at most 25 uA) is met at every corner in both steps, worst 10.40 uA
at ff_hot, of which 10.14 uA is the OTA with its bias and replica (the ota bench's supply_ua there) and the rest
the clock logic and the switches. step_coefficient (0.475 to 0.525) is met in both steps, least 0.4960 at
ff_hot. These rows stay pending because signoff judges them on the extracted cell and cp_integrator has no
layout. The common mode at the first measured edge is at most 1.9 mV from vcm, far inside the window at every
corner. With the CMFB before commit 30e3c25 the same bench read errors at the same resolution, times and
supply currents within 0.2 ns and 0.01 uA, and -1.02 to 1.27 mV of common mode.

A settled step of 0.794 to 0.796 V is what a coefficient of 0.496 to 0.497 gives. The coef bench below reads
the same coefficients at the end of the window.

We repeated the 10-sample run of design review R18 with ``signoff sim signoff/cp_integrator.toml settle
--corner tt --samples 10`` at commit 30e3c25. No sample was stopped. In the run of commit d4f63d7 the 5 mV
guard stopped samples 1, 2, 3, 7 and 8, which read 12.5, -11.0, -10.9, -12.7 and 9.5 mV now. The samples'
windows reach +521 to +539 mV above vcm and -656 to -681 mV below:

====== ============================== ============ ============================
Sample output_cm_mv (mV), both steps   Window (mV)  settle_ns (ns), both steps
====== ============================== ============ ============================
1      12.48, 12.47                   +535/-673    241.6, 243.7
2      -11.00, -11.00                 +530/-681    235.3, 233.5
3      -10.88, -10.89                 +539/-668    234.2, 236.5
4      -0.67, -0.68                   +534/-661    238.7, 235.1
5      -3.26, -3.25                   +523/-667    230.0, 233.5
6      0.37, 0.36                     +537/-661    231.3, 241.0
7      -12.73, -12.74                 +529/-656    244.9, 237.9
8      9.54, 9.53                     +521/-662    245.3, 238.1
9      -0.82, -0.82                   +528/-661    231.4, 232.1
10     2.05, 2.03                     +529/-665    230.6, 234.6
====== ============================== ============ ============================

Over the ten samples error_pct reads at most 0.00025 % and idd_ua 10.04 to 10.70 uA in both steps. The
samples judge no row, since the settle rows have none. The run took 85 s on eight cores, the nominal point
included. The first run of this bench, on the cells before commit 30e3c25, read the samples within 1.3 mV of
these figures and stopped none either.

Checks
------

- tests/test_settle.py runs the bench on a stand-in (tests/cases/settle_single_pole.spice) whose output
  charges through one time constant while p2d is high, towards k = 0.5 times the input less the DAC level
  that d selects, +0.8 V in the d-low step and -0.8 V in the d-high step. The bench reads 0.06625 % in both
  steps against 100 exp(-475.8 ns/65 ns) = 0.06624 % by hand, and follows the stand-in at 130 ns within 10 %
  as well. idd_ua reads the stand-in's 7 uA plus the 1 uA of bias in both steps.
- settle_ns reads 449.01 ns in both steps against 65 ns ln(1000) = 449.00 ns by hand. The stand-in's switch
  closes when p2d crosses vdd/2, the instant the bench counts from, and the test holds the time to 0.1 ns, so
  a count from p2 (2 ns earlier) or from the foot of p2d's edge (0.5 ns) fails, as does a factor of 2. At
  130 ns it reads 898.0 ns, past the window's end, against 898.0 ns by hand.
- A stand-in whose time constant doubles with d high reads 2.6 % and 898 ns in the d-high step and the
  nominal figures in the d-low step, so each step's values are its own.
- 4 fC into the stand-in's 1 pF, 460 ns after the edge, lift the error above 0.1 % again after it has first
  fallen under. settle_ns then reads 553.2 and 575.2 ns against 553.1 and 575.3 ns by hand, the last fall and
  not the first (449 ns).
- The common-mode window is tested unequal in both orders, in tests/test_window_guard.py, which holds the
  guard that the settle and coef decks share to the same cases for each deck. A window of +6/-4 mV passes 5.9 and -3.9 mV and
  stops 6.1 and -4.1 mV, and one of +4/-6 mV passes 3.9 and -5.9 mV and stops 4.1 and -6.1 mV, each with a
  non-zero exit and the common mode and window in the message. A run without either side of the window stops,
  as does a side of 0, -1 or 1650 mV (the rail at 3.3 V) or a word in place of a number, while 1649 mV runs.
- A stand-in clocked on p1d in place of p2d charges before the first measured edge, so the bench sees no step
  and fails on its settled-step check. A stand-in with the sense of d reversed cancels the input in the d-low
  step and fails on the same check.
- ``figpump settle`` runs on the stand-in with a made-up signoff environment, with a window given in place of
  the ota bench's, which needs the real cells. It prints both steps' figures and the window and passes the
  window to the deck. With a window that the stand-in's common mode leaves, and with SIGNOFF_NETLIST unset,
  it exits non-zero with one line on stderr.
- tests/test_netlist.py checks the emitted cells by position: each switch on its nets, clock and class, the
  clock logic over all 64 combinations of its inputs, the OTA's crossed inputs, and the CMFB's plates and
  switches.

Coef bench
----------

benches/coef.sp measures the coefficient row's figure, k = differential output step / (2 vfs), on the
full-scale step of the specification: the input at +vfs against the opposite reference, d low. It takes the
settle bench's clocks, reset and common-mode guard, with one reset period before the measured one in place of
two, and reads the differential output 1 ns before p2 rises and
at the falling edge of p2, the end of the window. It runs twice more, each time for one path alone:

- k_in, with both references at vcm: the step over the differential input, vfs,
- k_dac, with the input at vcm: the step over vfs, the DAC level that the stack passes at half weight.

Each reads 0.5 at Cs/(2 Ci) = 0.5, and the full-scale step is the sum of the two paths. A step that the
integrator takes with neither path, from charge injection and the OTA's offset, is in all three runs. So the
bench prints it as offset_mv, the two paths' steps less the full-scale step. That step moves k by half of it
over 2 vfs and each path by all of it over vfs.

signoff runs the bench as the command ``figpump coef``, which takes the corner's window from the ota bench as
``figpump settle`` does, at the seven corners and in signoff's 40 fixed-seed mismatch samples at tt. The
samples vary the kit's MiM units (the area term of the cap_mim_m3_1 model) and every transistor. Each run is
three transients of 1.95 us at a step of at most 2 ns, with the settle bench's gmin and reltol. A run took
about 7.6 s of one core, the ota bench included: the 41 runs of the Monte Carlo below took 5.2 min. The first
form of the bench, with two reset periods and a 0.5 ns step, took 17 s a run and read the same k, k_in and
k_dac within 1e-5 at every corner, and offset_mv within 0.01 mV. Because the settle bench shows the window's
error at a few microvolts, k read at the window's end is the settled k within 1e-5.

Figures
~~~~~~~

From ``signoff sim signoff/cp_integrator.toml coef --samples 0`` at commit 44a9292, on the schematic of cp_integrator, with cload = 100 fF and vfs = 0.8 V:

======= ======= ======= ======= ===============
Corner  k       k_in    k_dac   offset_mv (mV)
======= ======= ======= ======= ===============
tt      0.49655 0.49805 0.49505 0.010
ss_cold 0.49727 0.49834 0.49621 0.006
ss_hot  0.49700 0.49827 0.49573 0.004
ff_hot  0.49595 0.49794 0.49396 0.005
sf_cold 0.49691 0.49811 0.49571 0.002
fs_cold 0.49668 0.49807 0.49529 0.005
fs_hot  0.49653 0.49813 0.49493 0.008
======= ======= ======= ======= ===============

coefficient (0.475 to 0.525) is met at every corner, least 0.4959 at ff_hot, 0.021 above the lower limit. k
agrees with the settle bench's step_k in the four digits of its table at every corner, and at tt within 1e-6
(0.496546 against 0.496545 in ``signoff sim`` of the settle bench at commit 33cadd4). The DAC path loses more than the input path
at every corner (0.99 % at tt against 0.39 %). On the schematic the middle node has no wiring, so the loss is
that of the switches there.

From ``signoff sim signoff/cp_integrator.toml coef --corner tt`` at commit 44a9292, 40 samples, with the
per-sample figures read from the runs' logs:

============ ======== ========= ==================
Figure       Mean     Sigma     Range
============ ======== ========= ==================
k            0.49647  0.00084   0.49481 to 0.49792
k_in         0.49787  0.00160   0.49469 to 0.50058
k_dac        0.49487  0.00159   0.49168 to 0.49759
offset_mv    -0.16    1.23      -2.65 to 2.01
============ ======== ========= ==================

coefficient_mc (every sample 0.475 to 0.525) is met, least 0.4948 at sample 27. coefficient_3sigma is met: the
mean less 3 sigma is 0.4940 and the mean plus 3 sigma 0.4990. No sample was stopped by the common-mode guard.
Most of the spread is the offset step. k less its share of the offset, offset_mv/(2 vfs), has a sigma of
0.00020, or 0.04 % of k. That is the capacitors' part, against 0.5 % of 3 sigma in the coefficient budget
(doc/cell_limits.rst, Coefficient budget). The offset step of 1.23 mV sigma each period, referred to the input
by k, is 2.5 mV. No row of the specification holds it, since a modulator takes it as an input offset. The run
took 58 s on six cores, 5.2 min of one core for 41 runs. The first form of the bench read the same means,
sigmas and ranges within 1e-5 for the coefficients and 0.01 mV for offset_mv.

Checks
~~~~~~

- tests/test_coef.py runs the bench on the settle bench's stand-in, whose output charges with a time constant
  of 65 ns while p2d is high towards 0.5 of the input plus the DAC level. k, k_in and k_dac read 0.5 less the
  stand-in's 0.066 % at the window's end, within 2e-5.
- Path weights of 0.6 and 0.4 in both orders read k_in and k_dac apart, with k their mean, so swapped paths or
  a k of one path fail. Weights of 0.5 and 0.75, the stand-in of a Cs2 shorted on one side, read 0.625 on the
  full-scale step with k_in at 0.5.
- A constant step of +2 and -3 mV reads as offset_mv and moves k by half of it over 2 vfs and each path by
  all of it over vfs.
- A time constant of 160 ns leaves k 5.2 % short, as by hand. The sense of d reversed reads k = 0 and a
  negative k_dac, and charging on p1d in place of p2d reads k = 0: the row fails both.
- tests/test_window_guard.py runs the settle bench's cases of the common-mode window on this deck too: the
  window unequal in both orders, a missing, zero, negative, rail-high or garbled side, and a missing cell, and
  the command stopped by its guard or without SIGNOFF_NETLIST. The command prints the four
  figures and the window, and fails when a figure is printed more often than the bench's count.

Planted faults
~~~~~~~~~~~~~~

Two faults of the specification patch figpump/netlist.py, which writes both the schematics and the pattern
that the array generator draws, and signoff's faults check rebuilds each copy with ``make netlist layout``.
ci_doubled gives Ci twice the record's units and rows. split_cap_shorted puts the p side's s2bot net on
s2top_p in the integrator, so both plates of that Cs2 are one net, and draws a via stack from metal 2 to metal
4 that joins the two exits of the p side in the array. The array's schematic keeps its ports apart, so LVS of
cp_caparray in that copy finds them shorted. On the schematic at tt (``signoff sim`` of the coef bench in each
copy, at commit adc66db with the patch):

================= ======= ======= ======= ==================
Fault             k       k_in    k_dac   Expected
================= ======= ======= ======= ==================
ci_doubled        0.24828 0.24903 0.24753 0.25, 0.25, 0.25
split_cap_shorted 0.61071 0.49641 0.72600 0.625, 0.5, 0.75
================= ======= ======= ======= ==================

Both miss the coefficient row at all seven corners (0.2480 to 0.2486, and 0.6105 to 0.6110). The short
leaves the input path at 0.496 and shows only in the DAC path, as design review R3 says. Its k is 0.611
rather than 0.625, near the behavioural bench's 0.614, which it owes to the virtual grounds' common mode
moving with one side's stack. ci_doubled also misses caparray_ratio on the extracted array (2.005 to
2.007), which checks the layout's half of the patch. tests/test_faults.py checks that each patch writes what
its header says and that Magic draws and extracts the short.

Against the loss formula
~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_coef_loss.py compares the schematic's k at tt once with k = Cs/(2 Ci) corrected by the loss formula
of Limits of the cell rows (Passive-gain loss). The array bench on the schematic gives Cs1 = 176.89 fF and
Ci = 353.78 fF, and the kit's MiM model is a bare capacitor, so the array puts nothing on the middle node.
Besides the array only S2, S3 and S6 touch it, which the test reads from the emitted netlist. The switch bench
at vdd/2 gives Ca = 2.858 fF (S3 open, and S6 closed less its b side) and Cb = 0.783 fF (S2 open and the b
side of S6). On the schematic the devices carry no drain or source areas, so these are nearly all gate
overlap. The formula predicts k = 0.49690, a loss of 0.619 %. The coef bench, on the tt window of the ota
bench (+530/-663 mV), reads 0.49655, a loss of 0.691 %: 12 % of the predicted loss apart, within the third
that the test allows. Figures from the test's run at commit adc66db.

The two paths split as the formula says in sum but not each alone. k_in and k_dac average to k within 1e-6,
and k_in - k_dac = (C/Ci) Ca/(2C + Ca + Cb) is held within a third: the bench splits by 0.00299 against
0.00400 predicted. The input path is 0.17 % of k below the formula's alpha1, and the DAC path 0.03 % above
alpha2. In a scratch run with S2 at twice its width, the input path's shortfall grew to 0.27 %, and with S6
doubled it stayed, so most of it is S2's charge injection at the end of phase 1, which depends on the input.
The DAC path's excess follows S6, whose closed capacitance falls from 3.12 fF at vdd/2 to 2.19 fF at
vdd/2 - vfs/2 (a scratch AC run), so a chord of it counts rather than the value at vdd/2. Finite OTA gain
takes about 0.006 % of k (86.7 dB at tt, with beta of about 0.72 by hand).

Against its tolerance, the loss doubled is caught by a factor of 1.33, Cb left out by 2.2 and S6's closed part
left out of Ca by 5.1. Cb counted once, as Ca is, is caught only by a factor of 1.07, because the bench loses
0.072 % more than predicted, and Ca and Cb swapped pass the k test (0.72). The split test catches the swap.

Not done
--------

- No layout of cp_integrator, cp_cmfb, cp_inverter and cp_nand, so settling and supply current are on the
  schematic, without the wiring between the cells.
- The virtual grounds' reset switches and the CMFB's refresh switches take the middle class, the smallest
  gate of the record, and have no rows of their own.
- Mismatch was simulated in the coef bench's 40 samples at tt, the 10-sample run of the settle bench at tt
  and, for the replica's offset, in the cm bench's forty copies. The cm bench's transient runs at the corners
  without mismatch.
- The window is taken from cp_ota under the ota bench's ideal common-mode loop with both outputs at one level.
  It does not see the switched-capacitor CMFB's own limits or the outputs apart.
- When cp_integrator is laid out and extracted flat, the ota bench that the cm and settle commands run needs
  cp_ota as a subcircuit of signoff's netlist, which the schematic gives today.
- The noise row waits for its bench. The coefficient rows are met on the schematic, without the wiring of the
  integrator's top level, and the Monte Carlo ran at tt only, as the specification asks.

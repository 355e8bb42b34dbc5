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

Here half is 488.28 ns. S3 and S4 open on p1, 2 ns before S1 and S2 open on p1d, so the charge that they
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
are the middle class on p1 and p2.

The bias is cmref, the gate of the replica of doc/ota_design.rst, and not ibias. Referred to ibias, cmfb has
to sit 1.6 to 5.0 mV above its bias before the output branches balance, and the output common mode with it.
Referred to cmref the offset is 0.25 to 0.54 mV.

cmfb is reset by an nfet alone, 0.84/0.5 um, because at cmfb's level of about 0.9 V no pfet conducts. A dummy
nfet of half its width, with drain and source on cmfb and its gate on the complement of rst, takes back the
channel and overlap charge that the reset nfet leaves on cmfb when rst falls. The sinks' gates and the held
units hold that charge, and the loop can move cmfb back to its balance only by moving the outputs, so a
femtocoulomb on cmfb is about 6 mV of output common mode. With a middle-class transmission gate in place of the
nfet and its dummy, the settle bench read 2.4 mV at tt and 4.1 mV at ff_hot at its first measured edge. With
the nfet and dummy it read 0.5 and 1.6 mV in the same bench, and reads 0.3 and 1.3 mV in its final form.

The release of rst must also come well after the last clock edge. When rst fell 5 ns after the falling edge
of p2, the refresh switches' charge was still on cmfb and the output common mode stood 14 mV off at tt
through the next phase 1 (a scratch run on the schematic, with the replica and a transmission gate as the
CMFB's reset). The settle bench
therefore releases rst 200 ns into phase 1.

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
period, whose phase 2 is measured. The input sits at vcm +/- vfs/2 and d is low, so the step is the full-scale
step of the specification, 2 k vfs = 0.8 V differential with k = 0.5. The bench reads the differential output
1 ns before p2 rises, which is the first measured edge, and at the falling edge of p2. A second run, the same
in every point but with a phase 2 of 10 us, gives the settled value, and error_pct is the difference of the two
end values over the settled step. idd_ua is the mean current from vdd over one period from the release of
rst, the bias current included, since the bench's 1 uA source draws it from vdd.

The run fails with a one-line error when the output common mode is more than 5 mV from vcm at the first
measured edge, or when the settled step is under half of a full-scale step, as when the integrator does not
integrate at all.

Both runs take the same time step of 0.5 ns, gmin of 1e-15 S and reltol of 1e-5, and a corner takes about
21 s on one core. With the simulator's default gmin of 1e-12 S on every junction, the open switches leak
picoamperes into the middle nodes, and the 10 us run drooped by about 9 uV per microsecond (design review
R20). error_pct then read 0.004 to 0.0125 % over the corners, nearly all of it droop, which adds to the
window's error at some corners and cancels it at others. With gmin at 1e-15 S the long run stays within 2 uV
of its value at 476 ns for the whole 10 us at tt.

The window's own error is then a few microvolts, at the resolution of the simulation. At the default reltol of
1e-3 it read 0.00025 to 0.0064 % over the corners, and at fs_hot it moved from 0.0064 to 0.00025 % when the
step went from 0.5 to 0.1 ns in both runs. At reltol 1e-5 it reads 0 to 3 uV, and at tt the same 1 uV for steps
of 0.2, 0.5 and 1 ns. Either way the row is met by more than a factor of 15, and at reltol 1e-5 by a factor
of 250. A step of 0.1 ns in one run and 0.5 ns in the other read 0.044 % in an earlier form of the bench, so
both runs must take the same step.

Figures
-------

From ``signoff run`` at commit d4f63d7, on the schematic of cp_integrator, with cload = 100 fF and
vfs = 0.8 V:

======= ============= =========== =========== ===============================
Corner  error_pct (%) idd_ua (uA) step_v (V)  output_cm_mv (mV), first edge
======= ============= =========== =========== ===============================
tt      0.00013       10.20       0.7945      0.27
ss_cold 0.00038       10.03       0.7956      -0.63
ss_hot  0.00013       10.18       0.7952      -0.38
ff_hot  0.00025       10.39       0.7935      1.27
sf_cold 0.00038       10.04       0.7951      0.21
fs_cold 0.00038       10.07       0.7947      -1.02
fs_hot  0.00000       10.22       0.7944      -0.59
======= ============= =========== =========== ===============================

settling (at most 0.1 %) is met at every corner, worst 0.00038 % (3 uV) at fs_cold, at the resolution of the
simulation. supply_current (at most 25 uA) is met at every corner, worst 10.39 uA at ff_hot, of which 10.14 uA
is the OTA with its bias and replica (the ota bench's supply_ua there) and the rest the clock logic and the
switches. Both rows stay pending because signoff judges them on the extracted cell and cp_integrator has no
layout.

A settled step of 0.794 to 0.796 V is what a coefficient of 0.496 to 0.497 gives. The coefficient itself is
measured by the coef bench, which does not exist yet.

Checks
------

- tests/test_settle.py runs the bench on a stand-in (tests/cases/settle_single_pole.spice) whose output
  charges towards 0.8 V through one time constant while p2d is high. The bench reads 0.06625 % against
  100 exp(-475.8 ns/65 ns) = 0.06624 % by hand, and follows the stand-in at 130 ns within 10 % as well.
  idd_ua reads the stand-in's 7 uA plus the 1 uA of bias.
- The common-mode guard passes at 4, 4.5 and -4.5 mV and fails at 5.5, 10 and -10 mV, with a non-zero exit.
- A stand-in clocked on p1d in place of p2d charges before the first measured edge, so the bench sees no step
  and fails on its settled-step check.
- tests/test_netlist.py checks the emitted cells by position: each switch on its nets, clock and class, the
  clock logic over all 64 combinations of its inputs, the OTA's crossed inputs, and the CMFB's plates and
  switches.

Not done
--------

- No layout of cp_integrator, cp_cmfb, cp_inverter and cp_nand, so settling and supply current are on the
  schematic, without the wiring between the cells.
- The virtual grounds' reset switches and the CMFB's refresh switches take the middle class, the smallest
  gate of the record, and have no rows of their own.
- Mismatch was not simulated.
- The output common mode is held to 5 mV only at the first measured edge. Over the cycles the charge that the
  refresh switches leave on cmfb moves it further. A scratch run at tt with the input at vcm and d
  alternating each period read 14.6 mV three periods after the release of rst and 20.7 to 20.8 mV from nine
  periods on, and the same run with three refresh units in place of one read 16 mV. That is 3 % of the
  0.71 V that the output has above vcm at ss_hot, which the design can take, but it is not the 5 mV that the
  settle bench allows, and a bench that measures after many cycles will see it.
- The coefficient, the noise and the Monte Carlo rows wait for their benches.

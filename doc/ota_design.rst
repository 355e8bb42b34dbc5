OTA design
==========

cp_ota is a fully differential folded cascode on nfet_g5v0d10v5 and pfet_g5v0d10v5 devices. An NMOS input
pair folds into PMOS current sources, PMOS cascodes carry the folded current to the outputs, and NMOS cascodes
over NMOS current sinks close each output branch. The sinks' gates are the common-mode control input cmfb,
which the integrator's switched-capacitor CMFB drives. A wide-swing cascode bias is made from the 1 uA
that the block sinks at ibias, and a replica branch gives the CMFB its bias, cmref. ``figpump netlist`` writes the cell from the ``[ota]`` tables of the sizing
record, every device set as repeated kit instances.

========= ========= ============================================================================
Port      Direction Function
========= ========= ============================================================================
inp, inn  input     differential input; outp - outn = A (inp - inn)
outp,     output    differential output
outn
cmfb      input     gate of the NMOS sinks; at the voltage of cmref the output branches balance
cmref     output    gate of the replica's sink, the bias of the CMFB
vcm       input     common-mode reference, the gate of the replica's input device
ibias     input     1 uA sunk into the block; its voltage is the gate of every NMOS mirror
vdd, vss  supply    3.0 to 3.6 V
========= ========= ============================================================================

Currents
--------

Every current is a count of the same mirror device, so the ratios hold at every corner. The NMOS unit is
2/4 um and the PMOS unit 2/4 um, each carrying 0.5 uA. The diode at ibias is two NMOS units. The tail is six
(3 uA), each folding source six PMOS units (3 uA), and each sink three NMOS units, which carry 1.5 uA when
cmfb sits near the voltage of ibias. The bias branches draw 1 uA for the PMOS diode and 0.5 uA each for the two
cascode gates, and the replica 1 uA. The block then draws 9 uA from vdd, and 10.0 uA with the 1 uA of ibias
counted (the ota bench's supply_ua, 9.91 to 10.14 uA over the seven corners).

The slew current per side is half the tail. A fully steered pair draws the whole tail from one folding node,
so that side's cascode carries nothing and its sink pulls 1.5 uA from the output, while the other cascode
passes its source's whole 3 uA, 1.5 uA more than its sink takes. The budget of the settling analysis asks for at
least 1.3 uA per side and 10 uS of input gm at ss_hot. The design gives 1.49 uA and 20.0 uS there. Slew sets
the current, so gm comes out at twice its budget. The loop's time constant at ss_hot is then about 1/(2 pi x
9.1 MHz) = 17 ns against the 51 ns that the settling budget allows.

Common-mode reference
---------------------

A switched-capacitor CMFB holds each output at vcm plus the difference between cmfb and the bias its refresh
capacitors are charged to. Referred to ibias, that difference is the error of every mirror at once: the
sinks run at 0.3 V of vds against the 0.9 V of the diode at ibias, the tail at 0.6 V, and the diode's feed of
the PMOS bias at 2.1 V. With the ota bench's ideal common-mode loop referred to ibias (its gain raised to 1e5
in a scratch copy of the bench, on the cells of commit 88ac54d), cmfb balanced 1.6 to 5.0 mV above ibias over
the seven corners, 5.0 mV at fs_hot, which would use the whole of the 5 mV that the settle bench allows.

The replica is a third of one output branch: one tail unit, an input device at vcm, two source units, the
two cascodes at a third of their width, and one sink unit whose gate is tied to the NMOS cascode's drain. Its
sink carries what a real sink must carry to balance a source against half the tail, with the tail, input,
source and sink units at the vds of their counterparts, so its gate cmref is the balance point of cmfb. The
cascodes' drains sit at cmref, 0.6 to 0.9 V below the outputs, which their output resistance makes a small
error. The ota bench's loop is
referred to cmref, and its output_cm_mv times its gain of 1000 is cmfb - cmref: -0.25 to -0.54 mV over the
seven corners (signoff run of commit 3c50664). The replica costs 1 uA.

Sizes
-----

================= ====== ============ ===== ================================================================
Set               Device W/L (um)     Count gm/Id at tt (1/V) and the reason
================= ====== ============ ===== ================================================================
input             nfet   5/2          2     17.7, moderate inversion: the most gm for the slew current at a
                                            gate capacitance of 40 fF per side
tail              nfet   2/4          6     11.7, the NMOS unit
source            pfet   2/4          6     8.1, the PMOS unit: strong inversion, so the sources add little
                                            noise and match well
p_cascode         pfet   4/1          1     13.6, low vdsat (0.14 V) and gm enough to keep the folding
                                            node's pole far above the loop's unity-gain frequency
n_cascode         nfet   4/1          1     16.9, the same
sink              nfet   2/4          3     11.5, the NMOS unit
n_reference       nfet   2/4          2     the NMOS unit, diode at ibias
p_reference       pfet   2/4          2     the PMOS unit, diode that sets pbias
p_reference_feed  nfet   2/4          2     draws 1 uA through p_reference
n_cascode_bias    nfet   0.42/8       1     3.9: a narrow long diode sits 0.35 V above the unit's gate,
                                            which puts the sinks' drains at 0.32 V at tt
n_cascode_feed    pfet   2/4          1     feeds n_cascode_bias 0.5 uA from pbias
p_cascode_bias    pfet   0.42/8       1     2.4: the same for the PMOS cascodes, 0.47 V across the
                                            sources at tt
p_cascode_feed    nfet   2/4          1     draws 0.5 uA through p_cascode_bias
replica_tail      nfet   2/4          1     the NMOS unit, a third of a side's tail
replica_input     nfet   3.4/2        1     at 0.5 uA, the input pair's current density
replica_source    pfet   2/4          2     the PMOS unit, a third of a side's source
replica_p_cascode pfet   1.33/1       1     a third of the PMOS cascode
replica_n_cascode nfet   1.33/1       1     a third of the NMOS cascode
replica_sink      nfet   2/4          1     the NMOS unit, its gate on the cascode's drain: cmref
================= ====== ============ ===== ================================================================

An NMOS pair was chosen for the tail's headroom (design review R7). With the gates at vcm = 1.5 V and a 3.0 V
supply, the tail keeps 0.385 V across it at fs_cold, its worst corner, and 0.475 V at sf_cold.

The cascode gates come from single diodes, not from a stacked replica. A narrow 8 um diode at 0.5 uA is in
strong inversion while the cascodes and mirrors are near moderate inversion, so its vgs exceeds theirs by
about the drain voltage that the sinks and sources need. The margins below show that this holds at every
corner, with the body effect of the cascodes included.

Operating point
---------------

Figures from ``python -m figpump ota`` at commit 63e17fc, on the schematic in the ota bench's circuit (the
bench's common-mode loop holding the outputs at vcm). One instance of each set, the p side of each pair.
fs_hot is the corner of least gain.

================ ===== ======= ===== ======= ========= ======= ===== ======= =========
\                      tt                              fs_hot
---------------- ----- ------------------------------- -------------------------------
Set              Count Id (uA) gm/Id vds (V) vdsat (V) Id (uA) gm/Id vds (V) vdsat (V)
================ ===== ======= ===== ======= ========= ======= ===== ======= =========
n_reference      2     0.500   11.7  0.924   0.126     0.500   9.1   0.880   0.161
p_reference_feed 2     0.509   11.7  2.090   0.126     0.509   9.1   1.998   0.161
p_reference      2     0.509   8.1   1.210   0.218     0.509   7.1   1.002   0.261
tail             6     0.495   11.7  0.602   0.126     0.494   9.1   0.529   0.161
input            2     0.743   17.7  2.226   0.080     0.741   13.4  1.873   0.103
source           6     0.499   8.1   0.472   0.218     0.503   7.1   0.598   0.261
p_cascode        1     1.508   13.6  1.178   0.136     1.534   11.3  0.902   0.172
n_cascode        1     1.508   16.9  1.335   0.082     1.534   13.0  1.116   0.108
sink             3     0.503   11.5  0.315   0.128     0.511   9.0   0.384   0.164
n_cascode_feed   1     0.517   8.0   2.030   0.218     0.516   7.1   1.671   0.261
n_cascode_bias   1     0.517   3.9   1.270   0.378     0.516   3.1   1.329   0.470
p_cascode_feed   1     0.506   11.7  1.594   0.126     0.505   9.1   1.383   0.161
p_cascode_bias   1     0.506   2.4   1.705   0.641     0.505   2.0   1.616   0.765
================ ===== ======= ===== ======= ========= ======= ===== ======= =========

Saturation margin vds - vdsat (V) of every set at each corner, from the same run and, for the replica, from
``python -m figpump ota`` at commit 3c50664, where the other sets read the same. fs_cold and sf_cold are the
corners where the tail has least headroom. The sinks have the least margin of the main branches at every
corner, 0.157 V at fs_cold, and the replica's sink 0.141 V there.

================= ===== ======= ====== ====== ======= ======= ======
Set               tt    ss_cold ss_hot ff_hot sf_cold fs_cold fs_hot
================= ===== ======= ====== ====== ======= ======= ======
n_reference       0.797 0.913   0.690  0.639  0.833   0.942   0.719
p_reference_feed  1.964 1.559   1.709  2.400  1.521   1.686   1.837
p_reference       0.991 1.152   0.861  0.782  1.192   1.031   0.741
tail              0.475 0.306   0.391  0.665  0.372   0.283   0.368
input             2.146 2.130   1.727  2.105  2.093   2.159   1.770
source            0.254 0.212   0.348  0.307  0.185   0.213   0.337
p_cascode         1.041 0.989   0.709  1.065  1.019   0.996   0.730
n_cascode         1.253 1.152   0.981  1.328  1.172   1.174   1.008
sink              0.186 0.178   0.246  0.205  0.161   0.157   0.220
n_cascode_feed    1.811 1.473   1.410  2.153  1.614   1.465   1.410
n_cascode_bias    0.892 1.013   0.833  0.736  0.890   1.042   0.859
p_cascode_feed    1.467 1.128   1.061  1.824  1.122   1.271   1.222
p_cascode_bias    1.065 1.206   0.966  0.877  1.236   1.097   0.851
replica_tail      0.477 0.307   0.392  0.668  0.375   0.284   0.368
replica_input     2.109 2.096   1.691  2.063  2.059   2.123   1.731
replica_source    0.290 0.245   0.385  0.347  0.217   0.249   0.377
replica_p_cascode 1.727 1.435   1.313  2.024  1.548   1.410   1.303
replica_n_cascode 0.538 0.681   0.348  0.335  0.608   0.737   0.409
replica_sink      0.178 0.166   0.233  0.200  0.160   0.141   0.204
================= ===== ======= ====== ====== ======= ======= ======

From the same figures, an output stays in saturation between the sink's drain plus the NMOS cascode's vdsat
and the folding node less the PMOS cascode's vdsat. The simulated range, over which the differential gain
with both outputs moved together stays at 60 dB or more, is 0.530 to 2.233 V at ss_hot, the narrowest corner,
or 0.970 V below and 0.733 V above vcm (Output swing, below).

Gain
----

The gain by hand is gm (R_N || R_P), with R_N = ro_c + ro_s + (gm_c + gmbs_c) ro_c ro_s for the NMOS cascode
over the sinks and R_P the same for the PMOS cascode over the source and the input device in parallel. At tt
it gives 26.28 uS x (2.131 || 1.359 Gohm) = 86.77 dB, against 86.70 dB from the ota bench (test
tests/test_ota.py::test_gain_by_hand_at_tt, within 1 dB). The PMOS side sets the gain, because the sources
are short PMOS devices in strong inversion and the input device's drain shares the folding node.

The ota bench drives the inputs through 1 F from an AC source about vcm, returns each input through 1 Tohm
to vcm less half the differential output (a servo corner of 1.6e-13 Hz), loads each output with cload, and
holds the output common mode with an ideal loop that moves cmfb about cmref. It reads the gain at 1 Hz.
Figures from ``signoff run`` at commit 3c50664, whose servo returned each output to the opposite input (Output
swing, below, gives the difference), on the schematic, with the gain by hand from ``python -m figpump ota`` at
the same commit:

======= ============ ============= ============== ================
Corner  gain_db (dB) ugf_mhz (MHz) supply_ua (uA) gain by hand (dB)
======= ============ ============= ============== ================
tt      86.70        40.8          10.03          86.77
ss_cold 87.78        50.3          9.91           87.86
ss_hot  83.37        31.0          10.05          83.44
ff_hot  84.30        32.0          10.14          84.38
sf_cold 86.74        50.9          9.91           86.82
fs_cold 86.92        50.2          9.94           86.99
fs_hot  82.74        30.9          10.08          82.81
======= ============ ============= ============== ================

ota_gain (at least 60 dB) is met at every corner on the schematic, worst 82.74 dB at fs_hot. The row stays
pending until cp_ota is laid out, because signoff judges rows on the extracted cell.

Output swing
------------

The ota bench also reads the differential gain with both outputs moved away from vcm. Its ideal common-mode
loop holds the output common mode at a target that the bench steps, and its DC servo returns each input
through 1 Tohm to vcm minus or plus half the differential output, so only the differential output is fed back
and the inputs stay at vcm. At each level a one-point ac analysis at 1 Hz reads the gain.

- gain_high_db and gain_low_db are the gain with both outputs at vcm + k vfs and vcm - k vfs (k = 0.5, so
  0.4 V at vfs = 0.8 V), the largest excursion of one output that the benches drive.
- headroom_high_mv and headroom_low_mv are the distances from vcm at which the gain falls to 60 dB, the
  limit of ota_gain. The bench steps out from vcm towards each rail in 40 equal steps, then bisects 8 times
  between the last level that holds and the first that does not. The last interval is under 0.18 mV at
  every corner, and the bench prints its middle.
- window_high_mv and window_low_mv are the common-mode window, 0.8 times the headroom less the excursion,
  with our 20 % design margin.
- balance_mv is cmfb - cmref at the balanced point, the replica's offset. The switched-capacitor CMFB passes
  it to the output common mode with a gain of 1.

The bench fails with an error line when the gain at vcm is under 60 dB, when it stays above 60 dB out to a
rail, when its loop leaves the outputs more than 1 mV from the target at the excursion, or when a window is
not positive. Figures from ``signoff sim`` on the work tree on top of commit c2d91cd, on the schematic of
cp_ota (gains in dB, the rest in mV):

======= ============ =========== ================ =============== ============== ============= ==========
Corner  gain_high_db gain_low_db headroom_high_mv headroom_low_mv window_high_mv window_low_mv balance_mv
======= ============ =========== ================ =============== ============== ============= ==========
tt      85.18        86.68       1063             1229            530            663           -0.378
ss_cold 86.06        87.71       1006             1131            485            585           -0.322
ss_hot  80.08        83.65       733              970             267            456           -0.439
ff_hot  82.63        84.56       1081             1302            545            722           -0.422
sf_cold 85.11        86.66       1030             1144            504            595           -0.255
fs_cold 85.39        86.68       1012             1143            489            595           -0.489
fs_hot  79.71        82.90       752              987             281            470           -0.543
======= ============ =========== ================ =============== ============== ============= ==========

ota_gain_high and ota_gain_low (at least 60 dB) are met at every corner on the schematic, worst 79.71 dB
above vcm at fs_hot, and stay pending with ota_gain. The headroom above vcm is the smaller at every corner,
by 114 to 237 mV, most at the hot corners. At ss_hot, ff_hot and fs_hot the gain rises a little below vcm,
where the PMOS side, which sets the gain, gains vds. A 10 mV sweep of the same one-point gain at ss_hot, in a
scratch copy of the bench, falls steadily from 0.25 V outward on both sides. It is 6 dB down at 0.54 V above
vcm, as design review R28 found with one output moved, and crosses 60 dB between 0.73 and 0.74 V above vcm
and between 0.97 and 0.98 V below it.

The servo of the Gain section returned each output to the opposite input, which loaded each output with
1 Tohm against its own 0.8 Gohm at tt. With the present servo gain_db reads 0.006 to 0.007 dB higher at every
corner, while ugf_mhz and supply_ua are unchanged to five digits and output_cm_mv moves by under 0.3 nV.
The tests of tests/test_ota.py run the bench on a stand-in whose output resistance falls with the output
level, to 60 dB at 700 mV above and 900 mV below vcm, and check every new figure against its hand value.

Loop in phase 2
---------------

The loop bench composes cp_ota, cp_caparray, the switch cells and cp_cmfb as in phase 2 (S5, S6 and S7
closed, S1 to S4 and the unselected S5 open, p2 high and p1 and rst low in cp_cmfb, cload on each output),
with a Tian probe at the OTA's own output ports (design review R1). Each output carries the CMFB's held and
refresh capacitors as in the integrator (design review R25), and cp_cmfb closes the common-mode loop
(Common-mode loop, below). Each side's Ci returns to the opposite input. The probe is driven in antiphase on
the two sides, once with its voltage sources and once with its current sources, and Middlebrook's form of the
result, T = (Tv Ti - 1)/(Tv + Ti + 2), gives the differential loop gain. A 1e12 H inductor across each Ci sets
the virtual grounds at DC. A 1e14 ohm servo was tried first and let the virtual grounds fall by 1.4 V at
fs_hot, where the open switches leak. The sweep starts at 10 Hz, above the inductor's resonance with Ci near
0.3 Hz.

The DC loop gain is read at 30 Hz. Below a few hertz the simulator's gmin (1e-12 S across every junction of
the open switches) shunts the virtual ground, and the loop's first pole is above 1 kHz. The figures below
come from ``signoff sim`` of the loop bench, with the schematics of cp_ota and cp_cmfb and the extracted array
and switches. The first three columns are the bench as committed at efe46db, with an ideal common-mode loop
and no CMFB, and the last three are the work tree on top of efe46db, with cp_cmfb.

======= ======= ======= ====== ======= ======= ======
\       without cp_cmfb        with cp_cmfb
------- ---------------------- ----------------------
Corner  loop_db ugf_mhz pm_deg loop_db ugf_mhz pm_deg
======= ======= ======= ====== ======= ======= ======
tt      79.36   11.85   87.59  79.33   7.60    88.46
ss_cold 80.89   14.48   91.17  80.86   8.82    90.63
ss_hot  76.35   8.81    88.41  76.31   5.44    89.17
ff_hot  76.58   9.55    86.48  76.55   6.36    87.70
sf_cold 79.62   14.84   88.09  79.59   9.50    88.70
fs_cold 79.67   14.62   89.27  79.64   9.33    89.59
fs_hot  75.34   9.02    87.63  75.31   5.78    88.64
======= ======= ======= ====== ======= ======= ======

The CMFB's capacitors (130 fF on each output in phase 2) take the unity-gain frequency down by 33 to 39 %.
The margin rises by 0.3 to 1.2 deg at six corners and falls by 0.5 deg at ss_cold, and the loop gain at 30 Hz
moves by under 0.04 dB. phase_margin (at least 45 deg) is met at every corner, worst 87.70 deg at ff_hot
(86.48 deg without the CMFB). It stays pending for the same reason as ota_gain.

At DC the loop gain is 7.3 dB below the OTA's gain, although the capacitors and switches alone give a
feedback factor of 0.78 (-2.2 dB). The difference is the input pair's gate-drain overlap. At DC the folding
node moves about 110 times the input (the hand figure gm Z_fold, with Z_fold the source and input device in
parallel with the PMOS cascode's source loaded by R_N), and that gain multiplies the overlap. The OTA's input
capacitance is 364 fF per side at 30 Hz and 49 fF at 1 MHz (tests/cases/ota_input.sp, tt). The feedback
factor at DC is therefore 0.432, while near the loop's unity-gain frequency the folding node is held by the
load and the factor returns to about 0.7. The overlap itself is not in the operating point's cgd, which reads
under 1 aF.

The check of tests/test_ota.py::test_loop_gain_at_dc_is_ota_gain_times_beta runs everything on the schematics
at tt. It takes Ci, Cs1 and Cs2 from the kit's MiM formula, the switches on the virtual ground from the
switches bench (vg_ff) and the OTA's input capacitance at 30 Hz. With cp_cmfb among its cells it predicts
79.47 dB against the loop bench's 79.38 dB (within 1 dB), in a run of the work tree on top of efe46db. The
capacitors alone would predict 83.8 dB. The array's own parasitics and the middle node are left out of that
prediction, which is why it runs on the schematic array.

The phase margin itself is checked on a stand-in with ideal capacitors and switches, an amplifier of known
gain and two known poles and a CMFB of ideal capacitors (tests/cases/loop_two_pole.spice, tests/test_loop.py).
The bench reads 56.43 deg where the hand value is 56.43 deg, follows a second pole moved from 20 to 8 MHz by
the same 17.6 deg, and reads 35.01 deg against 35.01 deg with a 20 kohm output resistance, the case that needs
the current half of the probe.

Common-mode loop
~~~~~~~~~~~~~~~~

A second Tian probe breaks the common-mode loop at the sinks' gates, between cp_cmfb's cmfb and the OTA's
cmfb pin: a voltage source in series and a current source into the gates' side, driven one after the other.
The common-mode loop gain is Middlebrook's form of the two results, as for the differential loop. The voltage
half alone is not enough, because the sinks' gates (142 fF at tt) load the CMFB's 259 fF of held and refresh
capacitors. Alone it reads 9.8 to 18.2 MHz and 121 to 133 deg over the corners.

cmfb is held by capacitors alone. A 1e12 H inductor from the CMFB's side to a source of the bench gives it a
DC level, cmref plus the output common mode less vcm, which is what the refresh capacitors leave on the held
ones in steady operation. The outputs then sit at vcm plus the replica's offset, as in the integrator apart
from the switches' charge. The inductor resonates with the 0.4 pF on cmfb near 0.25 Hz. cm_loop_db is read at
300 Hz, where the phase is within 0.7 deg of zero at every corner. Near 3 Hz gmin on cmfb's junctions shunts
the capacitors (at tt the 6.6 deg of phase lead at 30 Hz goes with gmin at 1e-15 S), and the first pole of the
output common mode is at 15 to 43 kHz. The bench fails when either loop gain is negative at its low-frequency
point, which 180 + phase would read as a margin above 180 deg.

Figures from ``signoff run`` at commit 30e3c25, with the CMFB's refresh switches reordered and its dummies
(doc/integrator_design.rst, Cause of the offset). Before that change the margins read within 0.05 deg of these.

======= =============== ================ =============== =================
Corner  cm_loop_db (dB) cm_ugf_mhz (MHz) cm_pm_deg (deg) output_cm_mv (mV)
======= =============== ================ =============== =================
tt      49.81           6.53             85.50           -0.38
ss_cold 46.62           7.79             86.13           -0.40
ss_hot  47.13           5.32             86.34           -0.44
ff_hot  51.03           5.32             85.57           -0.42
sf_cold 48.20           7.72             85.19           -0.25
fs_cold 45.29           7.67             85.19           -0.52
fs_hot  46.16           5.31             85.90           -0.54
======= =============== ================ =============== =================

cm_phase_margin (at least 45 deg) is met at every corner on the schematic, worst 85.19 deg at sf_cold, and
stays pending with phase_margin.

On the stand-in the common-mode path has a gain of 300 and poles at 20 kHz and 10 MHz, with 200 fF of held and
refresh capacitors against 100 fF of gate. The bench reads 69.75 deg and 3.751 MHz against 69.77 deg and
3.746 MHz by hand, where the voltage half alone would read 91 deg and 4.86 MHz. It reads 52.19 deg against
52.19 deg with the second pole at 4 MHz, and 79.47 deg against 79.48 deg with four times the gate. A stand-in
without cp_cmfb, with a cp_cmfb that lacks its cmfb pin, or with a common-mode loop below unity or of the
wrong sense fails.

A transient checks the margin on the cells. In the same phase-2 circuit at tt, on the schematics before the
CMFB's change of commit 30e3c25 (the test passes on the present cells too), 2 fC
enters each virtual ground in 1 ns (tests/cases/loop_cm_step.spice). The output common mode rises by 9.7 mV
and returns with a time constant of 19.2 ns, read from 30 % to 11 % of the peak, and undershoots by 0.008 %.
On the same cells the probe reads 7.73 MHz and 84.9 deg, so one pole alone would give 20.6 ns and a second
pole that sets that margin 18.5 ns. The test holds the time constant between 0.95 times the second figure and
1.05 times the first, and the undershoot under 1 %, which a two-pole loop passes only above about 70 deg.

Planted fault
-------------

tests/faults/input_l_cut.patch makes the emitter draw the input pair at the kit's minimum L of 0.5 um, and the
[[fault]] input_l_cut expects it to fail ota_gain. It does not. Measured with ``signoff sim ... ota
--schematic`` on a patched copy, the gain falls by 9 to 12 dB, to 76.0 dB at tt and 70.7 dB at fs_hot, still
above 60 dB. The PMOS side holds most of the output resistance, so a short input device lowers R_P but cannot
take 23 dB off the gain. The design is not weakened to catch it. It is the listed miss figpump:miss:input_l_cut,
and signoff cannot judge the fault at all until ota_gain is judged on a layout
(cp_integrator:faults:input_l_cut).

Not done
--------

- cp_ota has no layout, so every figure above is on its schematic.
- The common-mode loop of the ota bench is ideal. The loop bench closes it through cp_cmfb, and the integrator's
  settle and cm benches run the switched-capacitor CMFB in its clocked form (doc/integrator_design.rst).
- Of mismatch, only the replica's offset was simulated: 6.12 mV sigma over signoff's 40 samples of the ota
  bench at tt (balance_mv), and the cm bench's forty copies at each corner (doc/cell_limits.rst, Common-mode
  window). The gain and the swing were not run with mismatch apart from those samples.
- Noise was not simulated. The swing is read with both outputs at the same level under the ota bench's
  ideal common-mode loop, not with the outputs apart and not through the switched-capacitor CMFB. Slew in a
  transient is seen only through the settle bench's step.
- The equation model's design point takes the input pair's gate from the operating point at tt, one side's cgg
  times the count (39.9 fF), without the gate-drain overlap. The cell's input capacitance is 49 fF per side at
  1 MHz. The loop bench and the settle bench count the real figure.

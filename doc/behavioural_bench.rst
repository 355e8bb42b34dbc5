Behavioural bench
=================

The behavioural bench checks the equation model (doc/equation_model.rst) with ngspice, on circuits whose
answer is known, before the same noise method is used on the extracted transistor-level integrator. The decks
are in ``behavioural/``. ``integrators.lib`` holds one side of the CP and of the conventional integrator, a
single-ended and a differential OTA, and the clocks. The element values come from ``behavioural/values.toml``,
a table a case, so that one deck runs the paper's example (Cs = 8 pF, Ron = 200 ohm, gm 2 and 8 mA/V) and our
design point. figpump writes each case's parameters into the run folder as ``values.inc``.

``figpump bench behavioural`` (``make bench``) runs every deck, one a core by default with one ngspice
thread each (``--jobs``, from 1 to the cores), and prints each figure against the equation model. It first
prints the commit and the sha256 of the values file and the limits, and then how many decks will run (14). Each
deck is named with its count of cycles as it starts and ends, and every 10 s a line names each deck still
running with its time so far, so that the long run of about 70 s is never silent. The trace is printed again
above the table. ``make test`` runs the same bench once in a session fixture and prints its table after the
tests, which is where CI shows it. Equation numbers and sections are those of "Analysis of Thermal Noise and
the Effect of Parasitics in the Charge-Pump Integrator".

An interrupt (Ctrl-C) kills every deck that is running, starts no other, and ends the command with one line
that counts the stopped runs (exit code 130). Each killed deck is logged as interrupted, the first line of its
log in the run folder says so, and every file that ngspice wrote during the killed run is removed, so that no
unfinished table is left to be read later. ngspice runs in a session of its own, and the stop is made by
figpump rather than by the terminal's signal.

Circuit
-------

- Switches are ngspice S elements (1 mohm on, 1 Tohm off) in series with Ron and a voltage source carrying
  the thermal noise of Ron, 4kT Ron.
- The OTA is gm with Rout and 16kT/(3 gm) at each input. The differential OTA drives each output with gm/2
  of the input difference and holds the output common mode at vcm with a transconductance of 100 gm. The
  virtual grounds' common mode is left free, as in the transistor-level OTA.
- p1 and p2 do not overlap. Each is high for half a period less 5 ns at both ends, with 0.1 ns edges. fs, vfs
  and the band come from the locked limits.
- Every transient starts from zero charge on every capacitor (``uic``). With the switches open the virtual
  grounds and the middle nodes have no DC path but through the 1 Tohm of the open switches, and an
  operating point taken there can put the OTA far off its range. That happened with Cs2 shorted, where the
  virtual ground sat at half the input.

The noise sources are ``trrandom`` Gaussian samples held for a step, not ``trnoise``. In ngspice-45
``trnoise`` draws from a pool that is filled before any seed is read, so two runs with the same seed
differ. ``trrandom`` follows ``.options seed``, which each run sets. A source of one-sided density S gets
samples of variance S/(2 step), which gives the density S up to about 1/(2 step).

Held samples do not have the bandwidth of white noise, so the network model of the equation model takes the
same sources. It propagates each phase over one step with one matrix exponential, solves a discrete Lyapunov
equation for the covariance at a sample time, and carries it on to the instant at which the switch opens,
which lies a fixed time after a sample (0.421 ns for the 0.488 ns step). The bench's noise figures are
compared with that model. The share of the white-noise figure that the held samples keep is printed in the
comparison with Table I: 0.945 for the paper's CP integrator and 0.970 for its conventional one.

Measurements
------------

=============== ======================================================= =================================
Deck            Measures                                                Compared with
=============== ======================================================= =================================
coef            k on the full-scale step, k_in and k_dac apart, in one  network model (k, k_in, k_dac),
                cycle, single-ended and differential                    alpha1 and alpha2
coef_shorted    k and k_in with Cs2 shorted on one side                 hand calculation
tau             phase-2 time constant from three points of the output   CL/(beta gm), within 5 %
noise_se,       charge on the virtual ground and output at the middle   network model with held samples,
noise_fd        of each p1                                              and Table I
ktc             a capacitor sampled through one switch                  kT/C with held samples
static          output noise held in phase 2, OTA noise alone           .noise of the same deck, 0.5 dB
=============== ======================================================= =================================

The coefficient runs one cycle from the middle of p1, where the output still holds its start, to the gap
after p2. With p1 and p2 exchanged the integration falls outside that window and k reads 0, so a swapped
clock edge fails the 0.2 % tolerance (tests/test_behavioural.py). Section V's parasitics are placed as in
Table II of the equation model at 10 % of the plate: the bottom plates take 10 %, the top plates 2.5 %, and
each switch terminal 20 fF.

The time constant is measured where a single pole holds: the paper's capacitors with Ron = 50 ohm,
3 Ron gm = 0.0075 for the CP integrator and 2 Ron gm = 0.008 for the conventional one, and gm Rout of 5e4
and 8e4. Three points 60 ns apart, the first 20 ns into p2, give tau = 60 ns / ln((v1 - v0)/(v2 - v1)). The
series switches lengthen it by about Ron gm, 0.8 %. The swapped feedback factors of the beta_swap fault move
the prediction by 17 to 20 %, more than three tolerances, and the fault fails this test as well as the
equation model's (the beta_swap_time_constant entry).

Noise method
~~~~~~~~~~~~

The output increment of a cycle is not white. It carries the virtual-ground noise of two cycles (design
review, R2). The bench therefore takes the charge held on the virtual-ground node,
S = Ci (v(vg) - v(out)) + Cvg v(vg), at the middle of each p1, when the node is isolated. Its per-cycle
increment is the charge that one cycle adds to Ci, and is white. The in-band input-referred noise is its
variance over (Ci k_in)^2, divided by the oversampling ratio, with k_in measured by the coef deck on the same
case. Cvg is the whole capacitance to ground on the node, since the behavioural OTA has no input capacitance
of its own. The differential deck takes S of the positive side less that of the negative one.

The variance of N Gaussian samples has a relative spread of sqrt(2/N). Each noise run has N = 400 cycles
(7.1 %), and its tolerance is 3.5 spreads, 24.7 %, which keeps a factor of 2 in noise power out. The kT/C
run has 2000 cycles (11.1 %). The first two cycles of each run are dropped.

Two checks stand beside the model comparison:

- The static deck holds the CP integrator in phase 2 and compares the output noise variance of a transient
  with the integral of .noise over 1 kHz to 100 GHz, within 0.5 dB. The OTA's noise appears in .noise as a
  resistor of 4/(3 gm) in the gate lead, which draws no current, and the switch resistances and Rout are
  kept out of .noise. This check sees the OTA only: in phase 2 the switches give a few percent of this
  output noise, and S1 to S4 are not in the circuit at all (design review, R9). ngspice-45 gives a closed S
  switch its off conductance in .ac and .noise (a 1 ohm switch reads 1 Tohm at 1 kHz), so this deck draws
  the phase-2 configuration with Ron for each closed switch and 1 Tohm for each open one.
- The long run is the design point, single-ended, over 32768 cycles with a 9.77 ns noise step. The in-band
  part of the output spectrum, the mean periodogram of the output increment over the 128 bins from the
  first to fs/(2 OSR), is compared with the charge estimate of the same run within 3.5 sqrt(1/128) = 31 %.
  Both come from one run, so the coarse step does not enter the comparison.

Results
-------

The table below is from ``make test`` in the CI run of commit 5c790d5 on a clean clone, eight jobs. The
figures are the same to the last digit as those of ``figpump bench behavioural`` at commit e0e4787 (two jobs,
105 s), whose table gave the power gaps in percent.

======================================== ============ ============ ========= ===============
Figure                                   measured     equation     gap       tolerance
======================================== ============ ============ ========= ===============
CP, k / k_in / k_dac                     0.50000      0.50000      0.00 %    0.2 %
conventional, k / k_in / k_dac           0.50000      0.50000      0.00 %    0.2 %
CP at 10 %, k                            0.48732      0.48732      0.00 %    0.2 %
CP at 10 %, alpha1                       0.98309      0.98309      0.00 %    0.2 %
CP at 10 %, alpha2                       0.96618      0.96618      0.00 %    0.2 %
conventional at 10 %, k                  0.50000      0.50000      0.00 %    0.2 %
design point, k                          0.49996      0.50000      -0.01 %   0.2 %
Cs2 shorted on one side, k               0.61364      0.61364      0.00 %    0.2 %
Cs2 shorted on one side, k_in            0.50000      0.50000      0.00 %    0.2 %
CP time constant                         40.30 ns     40.00 ns     +0.75 %   5 %
conventional time constant               100.80 ns    100.00 ns    +0.80 %   5 %
paper CP noise                           -111.10 dBV  -110.85 dBV  -0.25 dB  -1.23/+0.96 dB
paper CP noise against Table I           -111.10 dBV  -110.74 dBV  -0.36 dB  -1.23/+0.96 dB
paper conventional noise                 -110.43 dBV  -110.88 dBV  +0.45 dB  -1.23/+0.96 dB
paper conventional noise against Table I -110.43 dBV  -110.73 dBV  +0.30 dB  -1.23/+0.96 dB
design point noise, differential         -91.92 dBV   -92.16 dBV   +0.24 dB  -1.23/+0.96 dB
kT/C through a switch                    -74.07 dBV   -73.83 dBV   -0.24 dB  -0.51/+0.46 dB
static phase 2, transient against .noise -74.96 dBV   -75.02 dBV   +0.07 dB  -0.57/+0.50 dB
long run, output spectrum in band        -99.37 dBV   -98.73 dBV   -0.64 dB  -1.61/+1.17 dB
long run, output increment as if white   -87.05 dBV   -98.73 dBV   +11.68 dB report figure
======================================== ============ ============ ========= ===============

The single-ended and differential coefficients agree to the last digit shown. The design point's noise is
25.3 uV differential in band, with held samples that keep 0.93 of the white-noise figure. The
Table I rows compare the bench with the paper's calculated column times the share that the held samples
keep. The power figures are in dBV of the in-band power. A tolerance on power is a relative one, 3.5 spreads
of the variance estimate, so its bounds in dB are unequal.

Findings
~~~~~~~~

- With Cs2 shorted on one side the differential full-scale step reads 0.614, not the 0.625 of the design
  review, while the input path stays at 0.5. The shorted side delivers Cs1 (vin - 2 Vr) and the other
  Cs1 (vin - Vr), and the OTA holds the virtual grounds equal but not at vcm. Their common mode settles at
  -0.18 times the input of one side, which takes part of the difference. The hand calculation is in
  ``shorted_coefficient``. Held at vcm, both virtual grounds would give 0.625. Either way the fault moves k
  by 23 %, far outside the coefficient row.
- The output increment taken as white reads 11.7 dB above the charge estimate at the design point, as the
  design review's R2 expected.
- Before the suite was fixed at seed 1, four seeds of the paper's CP integrator at 400 cycles read 0.945 to
  1.040 of the model, within the spread that N gives, and the static deck read +0.07 and -0.16 dB with
  seeds 1 and 2. Those runs are not part of the suite.

Not covered
-----------

- Flicker noise, charge injection and a Ron that follows the signal. The bench is linear.
- The conventional integrator at our design point, and the design point's time constant. The noise of both
  integrators and the time constant of both are run at the paper's capacitors.
- The comparison of the whole in-band figure with equation (10) at the extracted values belongs to the
  transistor-level noise bench (design review, R9).

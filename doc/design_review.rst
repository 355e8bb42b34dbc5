Design review
=============

The first review of the plan raised eleven findings (R1 to R11), a second round on the switches and the
middle node five more (R12 to R16), a third round on the integrator's clock logic, reset and CMFB eight
more (R18 to R25, below the first table), the review of the built cells one on the array (R26), and the review of the built integrator two on the common mode (R27 and R28, last). Each row gives the case that fails without the fix, its severity, the fix
taken into the plan, and what covers it in this repository today. Where nothing covers it yet, the row of
``signoff/pending`` that keeps it open is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The OTA output, the plate of Ci and the load are one net in the extracted integrator, so no deck can
       break the loop and the phase margin has no value.
     - blocker
     - The loop bench composes the extracted cp_ota, cp_caparray and switch cells in the phase-2
       configuration, with a Tian probe at the OTA's own output port. Its DC loop gain is checked once against
       the OTA gain times the extracted feedback factor, within 1 dB.
     - In part. The loop bench (benches/loop.sp) composes cp_ota, cp_caparray and the switch cells in phase
       2 with a Tian probe at the OTA's output ports, and phase_margin runs on it at the seven corners, worst
       86.4 deg at ff_hot (doc/ota_design.rst). tests/test_ota.py::test_loop_gain_at_dc_is_ota_gain_times_beta
       holds its loop gain at 30 Hz to the ota bench's gain times the cells' feedback factor within 1 dB, on the
       schematics at tt, where the factor counts the OTA's input capacitance at DC. tests/test_loop.py checks
       the phase margin on a stand-in of known gain and two poles within 2 deg. cp_ota has no layout, so the
       loop uses its schematic and the row stays pending (cp_integrator:spec:phase_margin).
   * - R2
     - The per-cycle output increment carries the virtual-ground noise of two cycles, so a white-noise
       reading of it is about 11 dB high.
     - major
     - The in-band noise is the variance of the per-cycle increment of the charge on the virtual ground,
       sampled at the end of phase 1, checked once against the in-band output spectrum of a long run. The
       noise equivalent carries the input pair's gate and output capacitances.
     - In part. The equation model's network noise and the behavioural bench's noise decks take the
       variance of that per-cycle increment. On a 32768-cycle behavioural run the in-band output spectrum
       agrees with it within its 31 % tolerance, and the output increment taken as white reads 11.7 dB high
       (doc/behavioural_bench.rst). The noise equivalent with the OTA's gate and output capacitances
       waits for the noise bench (pending: the noise row).
   * - R3
     - With Cs2 shorted the input-path coefficient stays at 0.5, so a coefficient taken on the input path
       passes that fault.
     - major
     - coef.k is measured on the full-scale step against the opposite reference, which reads 0.625 with the
       fault. The lock gives the coefficient rows vfs.
     - The coef bench (benches/coef.sp, run as ``figpump coef``) measures coef.k on the full-scale step of
       cp_integrator against the opposite reference, and prints the input and DAC paths apart as k_in and
       k_dac. The fault split_cap_shorted (tests/faults/split_cap_shorted.patch) joins both plates of the p
       side's Cs2 in the emitted integrator and in the array generator. signoff's faults check runs the
       coefficient row under it: at tt k = 0.611, k_in = 0.496 and k_dac = 0.726, against 0.4965, 0.4980 and
       0.4951 intact (doc/integrator_design.rst, Coef bench). The row misses at all seven corners, 0.6105 to
       0.6110. The input path stays where it was, as R3 says, and only the full-scale step shows the fault.
       k reads 0.611 rather than 0.625, as the behavioural coef_shorted deck reads 0.614
       (doc/behavioural_bench.rst), because the virtual grounds' common mode moves. cp_integrator has no
       layout, so signoff judges the row on the schematic and keeps it pending (cp_integrator:spec:coefficient).
   * - R4
     - Swapped feedback factors move the time constant by 20 % at k = 0.5, which a factor-of-2 tolerance
       misses.
     - major
     - beta and the time constant are compared within 5 % where a single pole holds, and the fault test
       asserts a move of more than three tolerances.
     - tests/test_equations.py holds beta within 1 % (0.8 and 0.667 at k = 0.5) and the time constant within
       1 %, and the beta_swap fault (tests/faults/beta_swap.patch) fails that test in signoff's faults check.
       tests/test_faults.py asserts that the patch moves both by more than three tolerances. The
       behavioural bench measures the time constant within 0.8 % of CL/(beta gm) at 3 Ron gm = 0.0075, and
       the same patch fails that 5 % test (fault beta_swap_time_constant).
   * - R5
     - The settling budget left out the input pair, the kick at p2d and the real slewing charge, and timed the
       window from p2.
     - major
     - CL/beta of 350 to 500 fF, at least 10 uS and 1.3 uA of slew current per side at ss_hot, a 476 ns
       window from p2d, and a design target of 0.02 %.
     - In part. The equation model's settling budget (doc/equation_model.rst) counts the gate, the kick at
       p2d, the wrong-way step and the slew, and tests/test_equations.py reproduces R5's figures with it. The
       switch on-resistance rows (switch_s1_ron to switch_s7_ron) are derived from the 476 ns windows and the
       0.02 % target in doc/cell_limits.rst. cp_ota gives 20.0 uS and 1.49 uA per side at ss_hot
       (tests/test_ota.py::test_budgets_at_ss_hot). benches/settle.sp times the window from the rising edge
       of p2d to the falling edge of p2 on cp_integrator's schematic, with the input pair, the kick and the
       CMFB's load in the circuit: 0.00038 % at worst (fs_cold) against the 0.1 % row, at the resolution of
       the simulation (doc/integrator_design.rst, signoff run of commit d4f63d7). tests/test_settle.py checks the window on a single-pole stand-in within 10 % of the
       error by hand. cp_integrator has no layout, so the row stays pending
       (cp_integrator:spec:settling).
   * - R6
     - The optimiser's corners were not the sign-off corners (ss_hot with nominal MiM, fs at 3.6 V).
     - major
     - The optimiser reads its points, with supply and passives, from the locked limits.
     - Not yet (pending: figpump:optimiser:area). The cell rows already run at the seven locked corners with
       their MiM corners.
   * - R7
     - A PMOS input pair keeps only 0.14 to 0.30 V across its tail at 3.0 V and -40 C.
     - major
     - An NMOS input pair, and fs_cold among the locked corners.
     - cp_ota has an NMOS input pair. On its schematic the tail keeps 0.385 V across it at fs_cold and 0.475 V
       at sf_cold, and every device keeps at least 0.157 V of vds - vdsat at all seven corners
       (doc/ota_design.rst, from ``figpump ota``). fs_cold is a locked corner, and ota_gain and phase_margin
       run there.
   * - R8
     - The virtual grounds and the CMFB node are held only by capacitors, so a transient bench starts from an
       undefined operating point.
     - major
     - A reset input, an operating point taken with it asserted, a fixed count of reset periods, and a run
       that fails when the output common mode is more than 5 mV off at the first measured edge.
     - cp_integrator has rst (doc/integrator_design.rst). The settle bench takes its operating point with rst
       and phase 1 asserted, holds rst for two periods and releases it 200 ns into the measured phase 1, and
       fails with a one-line error when the output common mode at the first measured edge of either step
       leaves the corner's common-mode window (R27). The 5 mV of the first form stopped mismatch samples
       (R18). On the schematic the common mode reads -1.91 to -0.25 mV over the seven corners against windows
       of 267 to 545 mV above vcm and 456 to 722 mV below. tests/test_window_guard.py plants levels just inside
       and just past each side of unequal windows, in both orders, and a missing window, which fails, on the
       settle and coef decks alike.
   * - R9
     - The static phase-2 .noise check cannot see switch noise, so a factor-2 error there moves it by only
       0.2 dB.
     - minor
     - The static check covers the OTA only. The whole in-band figure is compared once with equation (10).
     - In part. The behavioural static deck compares the OTA's output noise in phase 2 with .noise within
       0.5 dB, and says that it sees the OTA only (doc/behavioural_bench.rst). The comparison of the whole
       figure with equation (10) at extracted values waits for the transistor-level noise bench (pending:
       the noise row).
   * - R10
     - With the 100 fF load the 3x current saving cannot be reached, and sizing to the noise limit gives a
       ratio of about 1.
     - minor
     - The conventional integrator is sized to the CP design's measured noise, the OTA-only ratio is printed
       beside the supply ratio, and load and noise target are swept.
     - In part. ``figpump model design`` sizes the conventional integrator to the CP design's noise and
       prints the OTA current ratio, 1.50 with the 100 fF load (doc/equation_model.rst). The transistor-level
       comparison and the sweep do not exist (pending: figpump:study:current_saving,
       figpump:conv_integrator).
   * - R11
     - Fault patches written against generated files go stale at the next sizing.
     - minor
     - Patches change the netlist emitter and the Magic generators, and every fault rebuilds with
       ``make netlist layout``.
     - The generators read every size from the sizing record through build/sizing.tcl, so a patch to them
       survives a new record. Every fault of the layout and netlist (input_l_cut, ci_doubled,
       split_cap_shorted and the two of the common mode) patches figpump/netlist.py, and for the short
       layout/cp_caparray.tcl too. The two that change the array (ci_doubled and split_cap_shorted) rebuild
       with ``make netlist layout``, the others with ``make netlist``, since cp_ota, cp_cmfb and the
       integrator have no layout yet. ci_doubled is caught in
       coefficient on the schematic and in caparray_ratio on the extracted array, so both of its halves are
       checked. input_l_cut is not caught (pending: figpump:miss:input_l_cut).
   * - R12
     - The extracted 1/0.5 um gate has Ron x Coff of about 58 ps at the worst corners, where equal switches
       meeting both the Ron share and the capacitance shares need at most 27 ps at any capacitor size.
     - blocker
     - Switches sized by position, each size class a cell with its own rows and each position its own Ron
       row, with the shares unchanged.
     - The record holds five classes (sample, middle, join, reference, summing), each emitted by
       figpump/netlist.py and drawn by layout/cp_switch.tcl, clean in drc, lvs and pex. benches/switches.sp
       gives a Ron row to each of S1 to S7 and the capacitance rows of the middle and join cells and of the
       virtual ground, all met at the seven corners in the signoff run of commit 5d1c589 (doc/cell_results.rst).
       tests/test_benches.py checks the bench on stand-ins of known Ron and capacitance, and
       tests/test_sizing.py and tests/test_netlist.py the record's classes and their cells.
   * - R13
     - A 0.2 fF coupling from s1top_p to the n side's reference plate costs 0.34 % of the coefficient, not
       the 0.17 % it was booked at, and the coupling between the two s2top nodes counted once.
     - major
     - Each coupling weighted by its step on the full-scale step over the terminal's own step, with the
       charge it passes into a virtual ground; the passive bench on the extracted array and switches is the
       reference.
     - In part. benches/caparray_ac.sp weights every coupling by the table of doc/cell_limits.rst, and
       tests/test_benches.py checks the weighted and plain figures against sums by hand on a stand-in with a
       coupling from each middle terminal to every other net, unequal on p and n
       (tests/cases/caparray_weighted.spice). tests/test_coupling_weights.py checks each weight against the
       change of k in the behavioural integrator with that coupling, within 5 % (all agree within 2 %).
       benches/passive.sp on the extracted array and switches is met at the seven corners (row
       passive_coefficient). The couplings outside the middle node are R26.
   * - R14
     - s1top and s2top are one node only through S6, outside the array, so joining them inside would short
       the input to vcm, and the route out to the switches was left out of the array's figure.
     - major
     - Each middle terminal joins its own units inside the array and leaves next to S2, S3 and S6, with the
       route counted; the p and n halves may be mirror images with a common centroid each.
     - The array generator (layout/cp_caparray.tcl, figpump/netlist.py) draws mirror halves with a column of
       dummies between them. Each capacitor leaves on its side's outer edge, s1top and s2top side by side
       between their rows where S6 can join them, and the route to the cell's edge is in the extracted
       figure. Both middle-node rows are met at the seven corners (0.81 % and 0.80 % at ff_hot,
       doc/cell_results.rst). tests/test_netlist.py checks the centroids,
       the mirror and the exits. Placing S2, S3 and S6 at those exits waits for the integrator's layout
       (pending: figpump:layout:integrator).
   * - R15
     - At Cs1 = 58.5 fF a bare 0.42 um gate already exceeds its open-switch share, and with 1 fF of wiring
       per terminal the switches alone lose 2.6 % at Cs1 = 100 fF against 2 %.
     - major
     - Cs1 of about 130 to 190 fF, units of about 6 to 7.5 um.
     - The record has 6.5 um units, Cs1 of 153 fF at the low MiM corner and 177 fF nominal, and the cell
       limits are derived again from it (doc/cell_limits.rst). make case builds a 7 um record clean in drc and
       lvs. The near-minimum middle and join cells meet their shares of the 2 %: 2.29 fF weighted at the worst
       corners, 1.50 % of Cs1 (rows switch_middle_off_capacitance and switch_join_capacitance, signoff run of
       commit 5d1c589). tests/test_passive.py compares the passive bench with the loss formula on a stand-in
       with Ca and Cb at 10 % of C on both sides, which tells Cb counted twice from once, and on the extracted
       switches at tt (1.190 % against 1.184 %).
   * - R16
     - The output slews for about 77 ns before the linear settling, so 0.02 % needs 7.8 time constants in
       399 ns, and the time constant must be at most 51 ns rather than 56 ns.
     - minor
     - The time constant is taken from the window minus the slew.
     - In part. The phase-2 Ron rows (switch_s5_ron, switch_s6_ron, switch_s7_ron) share the switch tenth of
       the 51 ns time constant (doc/cell_limits.rst). The settle bench measures the whole window on the
       schematic, within 0.00038 % at every corner (doc/integrator_design.rst), so the slew leaves the
       linear part enough time. cp_integrator has no layout (pending: cp_integrator:spec:settling).

Third round: the integrator's clock logic, reset and CMFB
---------------------------------------------------------

The integrator added clock logic, a reset, a switched-capacitor CMFB and, in cp_ota, a replica branch that
gives the CMFB its bias (doc/integrator_design.rst, doc/ota_design.rst). One reviewer who had no part in it
read the plan with this amendment and the requirements, and ran four small decks of its own on the kit's
models: the leak of an open switch, the CMFB with an ideal common-mode transconductor for 30 periods, the S5
logic at three corners, and 40 mismatch samples of an nfet pair. The amendment it read ended before the
figures, which is why R19 asks for them. The settle bench's droop (R20) was then confirmed and removed, and
R18 was confirmed with 10 mismatch samples of the settle bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The replica is one unit of each device, so its random offset goes straight into the output common mode.
       By hand on the kit's mismatch coefficients, sigma is 3 to 8 mV, and the 5 mV guard would stop many of
       the 40 samples of the coefficient's Monte Carlo.
     - major
     - A guard on the common mode's settling, not its absolute value, with a bound from the output swing; or
       a larger replica.
     - The guard is the common-mode window of R27, taken from the swing (R28). ``signoff sim
       signoff/cp_integrator.toml settle --corner tt --samples 10`` at commit d4f63d7 read 13.3, -9.9, -9.8,
       -11.7 and 10.4 mV at the first measured edge in five samples, which the 5 mV guard stopped. The same run
       at commit 30e3c25 reads 12.48, -11.00, -10.88, -0.67, -3.26, 0.37, -12.73, 9.54, -0.82 and 2.05 mV,
       the d-high step within 0.02 mV of each, against windows of +521 to +539 and -656 to -681 mV, and
       stops no sample. The cm bench holds the converged offset plus three sigma of the replica's
       offset inside the window at every corner (doc/cell_limits.rst, Common-mode window). The coef bench's
       40 samples at tt run under the same guard in signoff, and none was stopped in ``signoff sim`` at commits
       680199b and 44a9292.
   * - R19
     - The CMFB puts 130 fF (151 fF at high MiM) on each output in phase 2, up to 43 % of the plan's CL/beta,
       and no worst-corner settling figure was given.
     - major
     - Give the settling error and current at the worst corner; shrink the CMFB's units if short.
     - The settle bench runs at all seven corners with the CMFB in the circuit: worst 0.00038 % and 10.39 uA
       (doc/integrator_design.rst, signoff run of commit d4f63d7). The units were left as they are.
   * - R20
     - The droop of the 10 us run is the simulator's gmin across the open switches' junctions, about 9 uV
       per microsecond, not the finite gain, and it can hide up to 0.01 % of real error.
     - minor
     - gmin of 1e-15 in both runs.
     - benches/settle.sp sets gmin = 1e-15 and reltol = 1e-5. The long run is then flat within 2 uV at tt,
       and error_pct fell from 0.004 to 0.0125 % to 0 to 0.00038 %.
   * - R21
     - The guard is read before the CMFB's first refresh, so it sees the reset's injection and not whether the
       loop has settled.
     - minor
     - Release rst some periods before the measured cycle.
     - The settle bench's guard is the window, which the common mode at the first measured edge meets with
       hundreds of millivolts to spare. The cm bench reads the common mode after 16 periods, when it has
       converged, and holds that offset inside the window (R27).
   * - R22
     - The bench starts from a zero output, so the refresh capacitor's kick when it joins an output at
       vod/2, about 17 fC per side at vod = 0.8 V, is never exercised.
     - minor
     - A step that starts from a large output.
     - In part. The cm bench runs the integrator as a first-order loop with each output up to about 320 mV
       from vcm, so the refresh capacitors join the outputs far from vcm every period, and its common mode
       converges at the expected ratio. No settling error is measured on a step that starts from a large
       output (pending: cp_integrator:spec:settling).
   * - R23
     - With the clock table's edges, t = 0 falls in the gap before phase 1, so no switch is closed at the
       operating point.
     - minor
     - Start the bench in phase 1.
     - The settle bench already starts p1 and p1d high at t = 0. doc/integrator_design.rst now says so.
   * - R24
     - The replica's cascodes have their drains at cmref, 0.6 to 0.9 V below the outputs, and S5's gate
       lines carry 10 to 25 fF, not a few femtofarads.
     - minor
     - Correct the text.
     - doc/ota_design.rst and doc/integrator_design.rst corrected. The measured -0.25 to -0.54 mV of
       cmfb - cmref includes the cascodes' difference.
   * - R25
     - The loop bench reads the phase margin without the CMFB's load, and no bench probes the common-mode
       loop.
     - minor
     - Add cp_cmfb to the loop bench and a common-mode probe.
     - The loop bench carries cp_cmfb in its phase-2 configuration, which takes the differential unity-gain
       frequency down by 33 to 39 % and leaves the margin at 87.7 deg or more (86.5 deg without it). A second
       Tian probe at the sinks' gates gives the common-mode loop's margin, 85.2 deg or more at the seven
       corners, held by row cm_phase_margin and checked once against a transient charge step into both
       virtual grounds (doc/ota_design.rst, Loop in phase 2). Both rows stay pending until cp_ota and cp_cmfb
       are laid out (cp_integrator:spec:phase_margin, cp_integrator:spec:cm_phase_margin).

Review of the built cells: the array's couplings
------------------------------------------------

The review of the switch cells, the array and the passive bench took the passive bench's miss of the loss
formula to its cause. Its other findings were about the tools, not the design, and are not rows here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The passive bench on the extracted array and switches read k = 0.4986 at tt where the middle-node loss
       formula gave 0.4921. The array's 1.73 fF between the bottom plates of Cs1 and Cs2 (+1.40 % of k) and
       1.66 fF from Ci's output plate to the bottom of Cs2 (-0.45 %) act outside the middle node, no row held
       them, and they netted to 0.95 %, over the 0.5 % share of layout and wiring, only by chance.
     - major
     - Weigh every coupling of the array by one charge rule, give the couplings outside the middle node a row
       at half the share of layout and wiring (the ratio's row keeps the other half), and change the array
       until the row is met.
     - The row caparray_outer_coupling (0.25 %) is met at the seven corners, 0.047 % at tt and 0.054 % at
       ff_hot against 1.905 % and 2.19 % before, after vss strips between the capacitors of a side, a metal2 line of vss between
       the bottom-plate exits of Cs1 and Cs2, and Ci's output join under the middle column
       (doc/cell_limits.rst, Couplings outside the middle node and Array changes). tests/test_coupling_weights.py
       checks each weight against the behavioural integrator, tests/test_benches.py the bench's figure on a
       stand-in, and tests/test_passive.py (test_whole_loss_on_extracted_cells) the bench against the formula
       extended by every coupling: 1.468 % against 1.474 % of loss at tt.

Review of the built integrator: the common mode
-----------------------------------------------

A check of the built integrator ran it for 30 periods from reset, swept the OTA's output with one output
moved, and probed the common-mode loop. The plan's bench paragraph was amended with the fix of R27, and one
reviewer who had no part in the work read that fix against the requirements and found the four faults in the
second table, each now part of the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The output common mode converges over the periods, by the held-to-refresh ratio of 0.66 to 0.67, to
       +18.5 mV at the end of phase 1 at tt and +32.1 mV at ff_hot, because the refresh switches leave charge
       on cmfb each period and the loop restores cmfb by moving the outputs. The settle bench's 5 mV guard,
       read 200 ns after reset, saw 0.3 mV, a state the integrator never runs in, and stopped about half of
       the mismatch samples (R18).
     - major
     - The guard is the common-mode window, the swing over which the OTA meets the ota_gain row less one
       output's largest excursion. A cm bench runs the integrator as a first-order loop with a comparator on
       d, holds each output's extremes inside the gain range and the offset plus three sigma inside the
       window at every corner, and steps vcm after convergence to check that the common mode follows at the
       held-to-refresh ratio. The common-mode loop's margin is probed at the sinks' gates.
     - benches/cm.sp and ``figpump cm`` (doc/integrator_design.rst, Common mode in steady operation), with
       rows cm_headroom_high, cm_headroom_low, cm_window_high, cm_window_low and cm_follow_ratio, met at the
       seven corners on the schematic and pending until cp_integrator is laid out. The offset read 16.7 mV
       at tt and 33.5 mV at ff_hot on the bench's first run. The cause was the refresh switches' charge, and
       with their output side opening first and a dummy on cmfb it reads 4.6 mV at tt and 5.5 mV at sf_cold,
       the worst corner (doc/integrator_design.rst, Cause of the offset). The least window margin is 242.9 mV
       at ss_hot, and the ratio 0.661 to 0.667. The settle bench's guard is the window (R18, R21). The
       common-mode loop's margin is R25.
   * - R28
     - The operating-point estimate gave 0.71 V of headroom above vcm at ss_hot, but the gain falls 6 dB at
       +0.54 V at ss_hot and +0.56 V at fs_hot with one output moved. The full-scale step moves each output by
       k vfs = 0.4 V, and ota_gain, read at the balanced point only, says nothing of the range the integrator
       uses.
     - major
     - The ota bench reads the gain with the outputs at the largest excursion in both senses and the levels at
       which the gain falls to the row's limit, and a row of our own holds the gain at the excursion at
       every corner.
     - benches/ota.sp prints gain_high_db, gain_low_db, the headroom above and below vcm to 60 dB and the
       window, with both outputs moved together (doc/ota_design.rst, Output swing). Rows ota_gain_high and
       ota_gain_low are met at the seven corners on the schematic, worst 79.7 dB at fs_hot. The headroom
       to 60 dB is 733 mV above vcm at ss_hot, where the gain is 6 dB down at 0.54 V as the check found.

The reviewer's four changes to R27:

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Case
     - Severity
     - Change
     - Covered by
   * - With the p side's d-high reference switch dead, 30 periods at tt with d alternating rail both outputs
       (3.243 V and 0.007 V by period 29) while the common mode stays within -25 to +18 mV, so a bench that
       reads the common mode alone passes.
     - major
     - The bench is a first-order loop with a comparator on d, and each output's extremes are held inside the
       gain range. The settle bench also takes the d-high step.
     - In the first-order loop the fault does not rail the outputs: the loop sets d high more often, and the
       extremes read 298 and -267 mV at tt, inside the gain range. The settle bench's d-high step catches it,
       with a settled step of -0.362 V, under half of a full-scale step, and its step_coefficient row holds
       k of both steps. The [[fault]] reference_switch_open plants it.
   * - With both refresh-to-cmfb switches dead, the common mode reads -0.38 mV and drifts 2 uV over five
       periods, better than the working design, yet 29 fA into cmfb at ff_hot leave the window within about
       2 s of conversion.
     - major
     - A vcm step after convergence must be followed at a ratio within 10 % of held/(held + refresh), 0.667.
     - cm_follow_ratio reads 1.0006 at tt with the fault, against 0.600 to 0.733, and the [[fault]]
       refresh_switches_open plants it.
   * - Offset and spread held in the window apart, and at different corners.
     - minor
     - Offset at each corner plus three sigma inside that corner's window.
     - The cm bench takes the window, the offset and sigma at each corner in one run.
   * - One 30-period run takes 51 s on one core, so 40 transient samples add about 20 minutes on two cores.
     - minor
     - The random part is the replica's offset, which reaches the output common mode with a gain of 1, so its
       spread comes from an operating-point form of the samples and the transient runs at the corners only.
     - Forty copies of cp_ota in one operating point with the kit's mismatch on give sigma at each corner, 6.74
       mV at tt, against 6.12 mV over signoff's 40 fixed-seed samples of the ota bench.

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and with short network arithmetic, and reported only faults that they could show. A second review of the plan and the specification added two cases later, and a review of the first landed circuit added seven more. The tables below keep each failing case, its severity, what we did about it and the test or run that covers it. A run is named by its bench and corner, and its figures are in the README's results table and in the calibration records note.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A Pi held to an input Q of 2.5 loses 3 to 4.5 dB with coils at Q = 5, so S21 at ss_hot falls below 9 dB and the noise figure at 125 C passes 7 dB.
     - high
     - The Pi is bounded by its two-port loss (at most 2 dB). The drawn core gives R2 of 67.5 ohm with L_s at 0.95 nH and L_d at 10.1 nH, and a virtual resistance of 27.5 ohm gives 1.995 dB with the drawn bank and the antenna node's extracted 245 fF.
     - ``tests/test_match.py::test_shipped_pi_loss``; sparam and noise at every corner
   * - 2
     - With the bank on C_R the S21 peak sits near 0.55 of the matched C_R, where S11 is only -8 to -11 dB, and the best code runs off the end of the bank.
     - high
     - The bank is on C_L, where the S21 maximum and the S11 minimum coincide. With the drawn blocks the transistor sweep has S11 of -25.5 dB or better at the best code at every corner, and the best code lies between 3 and 5 (run CI f008eb1, sparam and rf-rc sparam). The crossings were last run on the schematics.
     - ``tests/test_match.py::test_shipped_peak_inside_codes_3_to_12``; sparam best_code at every corner
   * - 3
     - The S21 step near the best code is too small for a bare source-follower detector, so the search stops early or wanders.
     - high
     - The detector has auto-zeroed gain stages ahead of the track-and-hold (second review, case 2). The steps turned out smaller than planned on the first bank, so the bank was widened (third review, case 2), and the held difference is printed at every corner with its budget below.
     - function at every corner (held_move1_mv, held_move2_mv); comparator
   * - 4
     - Off-state bank plates pulled to vdd move charge onto the DC-coupled gate at each code step, and the gate has not settled at the hold edge.
     - high
     - Off-state plates are held at vss by a 20 kohm res_high_po, so both switch states sit at 0 V. The gate's error at the hold edges is still printed, but the null run has replaced its 30 uV budget (third review, case 7).
     - function at every corner (gate_settle_uv, null_move1_mv, null_move2_mv)
   * - 5
     - MIM capacitance moves by +17% and -15% at the cap corners, and switch loss tilts S21 against the higher codes, so the best code leaves 3 to 12.
     - medium
     - The bank range was set with ``whetra.match`` over the MIM spread, including the DC block, which scales with the MIMs. The switch is sized for an on-state Q near 40 at ss_hot.
     - ``tests/test_match.py::test_shipped_peak_inside_codes_3_to_12`` at 0.85, 1.0 and 1.17; sparam best_code at every corner
   * - 6
     - A start-up timed to half the typical LNA current cannot pass at ss_cold, and a slow ramp gives a negative figure that a lone maximum rejects.
     - medium
     - Timed from vdd at 95% to a quarter of the typical current, signed, and listed under the bench's ``as_printed``.
     - startup at every corner, 1 us and 100 us ramps
   * - 7
     - The constant-gm law halves the current at ss_cold, so input P1dB there is about -22 dBm.
     - medium
     - The bias keeps the LNA current at ss_cold at 0.6 of typical or more, and P1dB is budgeted at ss_cold.
     - compression at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the clock running, calibration can end before the bias has started when reset is released as soon as the supply is valid, and the wrong code is kept.
     - high
     - Reset must stay asserted for 5 us after the supply reaches its final value (README, Operation). Bias start-up takes at most 0.53 us. From a 1 us supply ramp with that delay the calibration makes its second move at cycle 7 at every corner.
     - ``make powerup`` at every corner (calibration records, run "powerup")
   * - 2
     - A detector gain stage referenced to a no-RF replica cannot give the budgeted held difference within the supply, because its standing output is far from balance at the needed gain.
     - high
     - The gain stages are auto-zeroed during reset on the detected level at the start code, so the standing level is removed and the gain can be set from the per-code step. The mismatch run includes the detector and gain stages.
     - comparator (30 seeded samples at tt, detector to latch); function at every corner

Review of the first landed circuit
----------------------------------

The landed netlists, logic and calibration bench were reviewed against the slow corners, the mode changes and the budgets. The architecture then gained a section on the calibration signal, and the bank, detector, logic and bench were changed as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Noise decides between neighbouring codes. A -30 dBm tone through the LNA carries about 4.6e-4 rms of relative envelope noise in the 21 MHz bandwidth of a hold, more than a 0.003 dB step, and the detector's 50 kohm follower gate resistors add several times that. Transient runs show none of it.
     - high
     - Larger steps (case 2), two cycles of tracking a probe, an envelope pole near 60 ns on det common to both capacitors, and a detector whose followers share one gate resistor, so its noise cancels in the first stage. The held difference over its rms noise is estimated from .noise at every corner. The first move at ss_hot is still short of the goal (see the budgets below).
     - function at every corner (noise_ratio_move1 at least 3, noise_ratio_move2 at least 2, project rows)
   * - 2
     - The per-code step is 0.002 to 0.005 dB, because an off unit keeps 23 fF of its 70 fF through the switch.
     - high
     - 145 fF units on a 90 um switch whose gate and body float at RF through 20 kohm, and M1 widened so that R2 is 79 ohm. Drawn, the unit is 154 fF on a 54 um switch, because the drawn switch's wiring raised the off-state residue (see the note on the bank's off-state residue). The first two steps from best-3 are 0.013 and 0.007 dB at MIM factor 0.85 in the synthesis, and at least 0.018 and 0.011 dB in the transistor sweep at every corner.
     - ``tests/test_match.py`` (steps at MIM 0.85, 1.0 and 1.17); sparam step1_db and step2_db at every corner and crossing (project rows)
   * - 3
     - Releasing the preamp's input short puts charge on the hold capacitors while one tracks and the other floats.
     - medium
     - The input short is gone. Both capacitors track det through reset, so the preamp inputs are equal while it stores its offset, and storage ends a few gate delays after oos, before the track-and-hold lets A go.
     - null run at every corner (null_share_move1, null_share_move2, at most 0.25)
   * - 4
     - At ss_hot the resistor drops of the detector and preamp grow with the bias, leaving the preamp pair and tail -40 to +60 mV of margin.
     - medium
     - det sits about 0.2 V below vdd, and the preamp's first stage lost its cascode and has light loads to suit it.
     - chain_margin_mv at every corner (at least 100 mV, project row)
   * - 5
     - From code 8 the first step down switches eight units off and seven on, and the dip of the tank can make the search end at 8 without moving.
     - medium
     - The bank stays binary. Its plate, gate and body resistors are 20 kohm, so the plate settles with a time constant of about 5 ns, and each probe is tracked for two cycles.
     - ``make calibrate-mid`` at every corner, recorded in the calibration records
   * - 6
     - The calibration bench starts unsettled, because the logic's outputs stay low through the operating point and until the first clock edge.
     - medium
     - The logic gates its outputs with ``rst_n``, so the reset state shows without a clock edge. The bench ORs the reset values in for the operating point, which d_cosim computes before Icarus runs, and prints the drift of det over the last cycle of reset.
     - function at every corner (settle_drift_mv)
   * - 7
     - With a settled start the first move is still lost at ss_hot and ss_cold, because a code step that turns units off dips det by up to 45 mV and B is held 48 ns after the step.
     - high
     - Cases 2 and 5 together, and a null run, in which the bank's inputs are held at the start code while two winning decisions are replayed to the logic, to hold every artefact to a quarter of the held difference.
     - function at every corner (move2_cycle, null_move1_mv, null_move2_mv)

Review of the plan beyond the specification
-------------------------------------------

The plan's next steps (the amplifier in its package, the calibration against a mismatched antenna and the drawn detection chain) were reviewed against the landed netlists, benches and records, with AC sweeps of the whole circuit against a VSWR 2:1 antenna and the CI's run times on a second machine. Cases 2 and 3 are closed by the package and stability work, case 4 by the merged extractions of the whole circuit, and cases 1 and 5 by the calibration against a mismatched antenna.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At antenna phases of 225 and 270 degrees the best shunt capacitance at pi_a lies below the node's floor of 0.82 pF, so no bank code reaches it, and a bank centred at code 7 or 8 would give steps under budget at MIM 0.85.
     - high
     - The bank keeps its best code near 4 and the search starts at code 8. ``python3 -m whetra.match bank-floor`` gives the gain that the best code gives up against the best shunt any bank could give: 0.167 dB at 225 degrees and 0.097 dB at 270 degrees, 0.191 dB with the coil at 1.1. A smaller antenna-node capacitance (at most about 130 fF with the 30 pF block) would let the bank centre at code 5 and bring the worst to 0.123 dB, but the drawn DC block's bottom plates alone put 228 fF there, so it was not taken. The model calibrates from code 8 at eight antenna phases.
     - pytest on the bank-floor figure; ``antenna_cal_error`` and ``antenna_model_error`` at every corner (model bench); ``make antenna`` on transistors
   * - 2
     - A decoupled cascode gate cannot cure K = -0.82, because the stability bench already holds vdd ideal. The loop is inside the drawn core.
     - high
     - Found by removing each extracted coupling in turn: 66 fF from drain to m1d around the common-gate M2, from the kit generator's full-length metal 1 on every contact stripe. M1 and M2 now carry that metal 1 only where their own vias need it (failure note on the drawn core's output stability).
     - stability at every corner in ``signoff/whetra.toml`` (core C) and in ``make rf-rc`` (core RC); ``k_min_package``
   * - 3
     - 1 nH on each supply pin with 5.1 pF of bypass resonates at 1.58 GHz, S11 passes -8 dB and the least Rollett factor is -0.26 at tt.
     - high
     - The pins are named with their returns (L_s to the board's ground through ``source_return``, L_d to the board's supply through ``load_return``). A drawn decoupling block (46 pF of MOS capacitance behind a 7 ohm leg) settles the vdd pin. It did not settle the vss pin, which carries the cascode's gate and every on-chip shunt, so the output tap's shunt arm returns through 150 ohm (failure note on the package's ground bond).
     - package at every corner (``k_min_package``, ``s21_package_db``), also with the core's wire resistance; ``signoff/decap.toml``
   * - 4
     - A rule of half the time-out fails on a machine 2.8 times slower, where the calibration transients and the comparator samples timed out.
     - high
     - Done. The comparator, calibration, model and compression benches were made cheaper and the test target runs fewer simulations at once. Run CI 985917c still took 41.7 minutes here, with the calibration bench's longest run (610 s) over a third of its 20 minute time-out, because the whole circuit evaluated every finger of the bank, the bias and the decoupling block. With their fingers merged, run CI cedbccf took 20.7 minutes and every bench's longest run is within a third of its time-out (README, CI run time; failure note on whole-circuit run time).
     - the CI's per-bench run times
   * - 5
     - A third tracking cycle for a reverse probe leaves 0.43 of the 12 to 14 mV carry error, too little margin at ss_hot with +2 mV of offset and 3 mV rms of noise.
     - medium
     - A probe that follows a lost compare tracks four cycles, and the search stops after nine compares, so ``done`` comes by cycle 30. From code 8 the reverse probe to code 7 now holds 18 to 21 mV above code 8, and the search ends within one code of the best code at every corner (calibration records note).
     - RTL testbench cases for the reverse probe and the longest searches; the logic bench; ``make calibrate-mid`` at every corner
   * - 6
     - Supply power (11.94 mW) is the core's capacitance extraction. With its wire resistance the mirror diode returns through the core's vss wiring and the LNA draws more.
     - low
     - The datasheet and README say so.
     - no run with wire resistance

Calibration budgets at every corner
-----------------------------------

The plan's budgets for the calibration signal against the figures of the calibration bench, with the drawn core (capacitance only, fingers merged), bank, bias and decoupling in the whole circuit (run CI 5f10bae, function; steps also from sparam and the synthesis). The noise ratio is an estimate from .noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - First two S21 steps from best-3 (dB)
     - at least 0.010 and 0.006
     - 0.0323, 0.0210
     - 0.0284, 0.0142
     - 0.0410, 0.0270
     - 0.0206, 0.0120
   * - Held difference, first and second move (mV)
     - at least 8 typical, 4 worst
     - 19.49, 18.25
     - 8.35, 9.11
     - 14.62, 16.04
     - 24.75, 14.44
   * - Null-run difference, first and second move (mV)
     - at most a quarter of the held difference
     - -0.43, -0.15
     - -0.37, -0.42
     - -0.16, 0.25
     - 2.53, 0.37
   * - Held difference over its rms noise
     - at least 3 and 2
     - 6.96, 5.46
     - 3.23, 2.89
     - 9.18, 8.19
     - 7.00, 3.81
   * - Decision-chain Vds less Vdsat (mV)
     - at least 100
     - 238
     - 114
     - 117
     - 347
   * - det drift over the last cycle of reset (mV)
     - small against the held difference
     - 0.20
     - 0.43
     - 0.49
     - 0.06
   * - Second move after reset release (cycles)
     - 7
     - 7
     - 7
     - 7
     - 7

In the synthesis the steps are 0.0153 and 0.0083 dB at MIM factor 0.85, the worst of the three factors.

- Every budget is met at every corner. The first move's noise ratio at ss_hot is 3.23. It was 2.88 in run CI cedbccf, when the noise deck weighed the first move's noise with the second move's sample spacing (failure note on the first move's noise spacing). In run CI f008eb1, before the core's stripe metal, the damped tap and the new Pi, it was 2.02 and the first move's null-run share at ss_hot was 0.37. With the new core and Pi the first move at ss_hot holds 8.35 mV and its null run gives -0.37 mV. Why the null run shrank has not been analysed.
- With the schematic blocks (run CI 2b841bb) the first move's noise ratio at ss_hot was 2.71, and the null run was largest at ff_cold (a share of 0.19). The attempts on the detector's noise are in the failure note on detector noise.
- The gate's settling error at the hold edges is 8.4 to 17.6 uV (run CI 5f10bae). Its former 30 uV budget is replaced by the null run, which counts the gate with every other artefact.

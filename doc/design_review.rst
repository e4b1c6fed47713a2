Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and with short network arithmetic, and reported only faults that they could show. A second review of the plan and the specification added two cases later. The tables below keep each failing case, its severity, what we did about it and the test or run that covers it. A run is named by its bench and corner, and its figures are in the README's results table.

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
     - The Pi is bounded by its two-port loss (at most 2 dB). The core is sized for R2 of 131 ohm, and a virtual resistance of 39 ohm gives 1.95 dB.
     - ``tests/test_match.py::test_shipped_pi_loss``; sparam and noise at every corner
   * - 2
     - With the bank on C_R the S21 peak sits near 0.55 of the matched C_R, where S11 is only -8 to -11 dB, and the best code runs off the end of the bank.
     - high
     - The bank is on C_L, where the S21 maximum and the S11 minimum coincide. The transistor sweep has S11 of -26 dB or better at the best code at every corner, and the best code lies between 6 and 8.
     - ``tests/test_match.py::test_shipped_peak_inside_codes_3_to_12``; sparam best_code at every corner
   * - 3
     - The S21 step near the best code is too small for a bare source-follower detector, so the search stops early or wanders.
     - high
     - The detector has an auto-zeroed gain stage ahead of the track-and-hold (second review, case 2). The steps turned out smaller than planned (0.002 to 0.004 dB for the first two moves at tt), so the held difference is printed at every corner. It meets its budget at tt and ff_cold and not yet at ss_hot and ss_cold.
     - function at every corner (held_move1_mv, held_move2_mv); comparator
   * - 4
     - Off-state bank plates pulled to vdd move charge onto the DC-coupled gate at each code step, and the gate has not settled at the hold edge.
     - high
     - Off-state plates are held at vss by a 100 kohm res_high_po, so both switch states sit at 0 V. The gate's error at the hold edges of the first two moves is printed.
     - function at every corner (gate_settle_uv, budget 30 uV)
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
     - Reset must stay asserted for 5 us after the supply reaches its final value (README, Operation). Bias start-up takes at most 0.49 us. From a 1 us supply ramp with that delay the calibration makes its second move at cycle 7 at tt. At ss_cold it loses the first move, as the calibration bench without the ramp does there, so this case is still open.
     - ``make powerup`` (tt and ss_cold), a row of its own configuration, listed on the pending list for ss_cold
   * - 2
     - A detector gain stage referenced to a no-RF replica cannot give the budgeted held difference within the supply, because its standing output is far from balance at the needed gain.
     - high
     - The gain stage is auto-zeroed during the offset-storage cycle on the detected level at the start code, so the standing level is removed and the gain can be set from the per-code step. The mismatch run includes the detector and gain stage.
     - comparator (30 seeded samples at tt, detector to latch); function at every corner

Budgets checked at tt
---------------------

The calibration bench prints the held difference of the first two moves and the gate's settling error at the hold edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - Worst corner
   * - Held difference, first move (probe less best)
     - at least 4 mV typical, 2 mV worst
     - 7.50 mV
     - -32.3 mV (ss_hot), unmet
   * - Held difference, second move
     - at least 4 mV typical, 2 mV worst
     - 8.38 mV
     - 6.09 mV (ff_cold) where the first move was won
   * - v(gate) error at the hold edges of the first two moves
     - within 30 uV
     - 18.0 uV
     - 16.0 uV (ss_cold)

The figures are from the function bench in run CI 598b367 (the README names it). At tt both budgets are met. At ss_hot and ss_cold the first move is lost, as described in the failure note on the slow corners. The gate's settling is within its budget at every corner, which shows that holding the off-state bank plates at vss keeps the code steps off the gate's DC level.

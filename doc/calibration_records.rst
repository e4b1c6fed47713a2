Calibration records and crossings
=================================

These runs are too long for CI, so they are make targets whose results we keep here, failures too. Each runs every corner side by side with ``signoff sim`` on the drawn LNA core, bank, bias and decoupling (capacitance extraction, fingers merged) and the detection chain's schematics, with the logic co-simulated. Each section names its run and commit.

Power-up calibration
--------------------

``make powerup`` ramps the supply from 0 over 1 us, holds reset for 5 us after the ramp (the reset time that the README requires) and then runs the calibration from three codes below the best code, with the logic co-simulated. Run "powerup", commit 8c32f99, on the drawn blocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - best code
     - move2_cycle
     - held_move1_mv
     - held_move2_mv
     - settle_drift_mv
     - gate_settle_uv
     - power_mw
   * - tt
     - 4
     - 7
     - 18.77
     - 17.38
     - 0.000
     - 35.5
     - 11.94
   * - ss_hot
     - 4
     - 7
     - 8.23
     - 9.30
     - -0.002
     - 22.6
     - 8.86
   * - ss_cold
     - 4
     - 7
     - 14.77
     - 15.88
     - 0.000
     - 19.5
     - 5.93
   * - ff_cold
     - 6
     - 7
     - 23.55
     - 15.91
     - 0.000
     - 33.8
     - 21.50

The row (second move within 8 cycles) is met at every corner. After 5 us of reset det moves by at most 2 uV over the last cycle, against 0.06 to 0.49 mV with the 300 ns reset of the CI bench. The held differences lie within 0.1 to 1.5 mV of those of the CI bench, which releases reset at 300 ns (run CI cedbccf). The gate's settling error at the hold edges is 20 to 36 uV here against 8 to 18 uV in the CI bench; the null run, which counts it with every other artefact, is not part of this record.

Calibration from code 8
-----------------------

``make calibrate-mid`` runs the whole calibration from code 8, the product's start code, for 34 cycles after reset release, with the logic co-simulated. It prints the end code against the best code of the corner's sweep, the S21 that the end code gives up, and the cycle at which ``done`` rises. Run "calibrate-mid", commit 609b81b, on the drawn blocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - best code
     - end code
     - S21 given up (dB)
     - done at cycle
     - code 9 against code 8 (mV)
     - code 7 against code 8 (mV)
   * - tt
     - 4
     - 4
     - 0
     - 21
     - -28.1
     - +21.4
   * - ss_hot
     - 4
     - 3
     - 0.0008
     - 24
     - -20.4
     - +18.3
   * - ss_cold
     - 4
     - 4
     - 0
     - 21
     - -19.6
     - +18.5
   * - ff_cold
     - 6
     - 6
     - 0
     - 15
     - -16.5
     - +20.5

The search ends within one code of the best code at every corner. At ss_hot codes 3 and 4 differ by 0.0008 dB, so the last compare went either way. The two right-hand columns are the held differences (probe less code 8) at the first two compares.

In the first record of this run (commit 06c06bd, on the schematics) the search ended at code 8 at tt, ss_hot and ss_cold. Code 9 lost correctly, but the reverse probe to code 7, which is also the major carry (1000 to 0111), was tracked for only two cycles right after code 9, so the envelope filter still carried part of code 9's lower level and code 7 read 2 to 6 mV below code 8. The logic now tracks a probe that follows a lost compare for four cycles, which leaves about 0.19 of that error, and code 7 wins by 18 to 21 mV. The search stops after nine compares, so ``done`` still comes by cycle 30.

Calibration from code 8 with a mismatched antenna
-------------------------------------------------

``make antenna`` runs the same calibration from code 8 with the 50 ohm source replaced by a VSWR 2:1 antenna of the same available power (a resistor with a series capacitor at 1.8 GHz, and a 1 Gohm leak across the capacitor for the DC level). The two phases are those of the longest search, where the best code is 0. Each run sweeps the 16 codes for its own transducer gain first. Run "antenna", commit 00ddd6e.

.. list-table::
   :header-rows: 1

   * - Antenna phase, corner
     - best code
     - end code
     - done at cycle
     - GT at code 8 (dB)
     - GT at the end code (dB)
   * - 225 degrees, tt
     - 0
     - 0
     - 30
     - 11.79
     - 12.40
   * - 225 degrees, ss_hot
     - 0
     - 0
     - 30
     - 10.67
     - 11.40
   * - 270 degrees, tt
     - 0
     - 0
     - 30
     - 11.68
     - 12.44
   * - 270 degrees, ss_hot
     - 0
     - 0
     - 30
     - 10.49
     - 11.39

Every run walks down one code a compare after the reverse probe and ends at the best code, with ``done`` at cycle 30, the latest that the logic allows. Calibration recovers 0.61 to 0.90 dB of transducer gain against code 8. The model bench of run CI 5f10bae gives the same best codes, and GT at code 8 and at code 0 within 0.01 dB. A first attempt at ss_hot stalled in the operating point, because the series capacitor left rf_in without a DC path. The leak was added, and the runs above are the second attempt.

Crossings
---------

``make crossings`` runs each block's shortest bench once at four crossings of the specification's ranges that the CI corners do not cover: sparam for the core, Pi and bank, startup for the bias, comparator (one nominal sample) for the detector, track-and-hold, preamplifier and latch, and the calibration bench with its null run and noise estimate. Run "crossings", commit 8c32f99, on the drawn blocks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - x_ss_cold
     - x_ff_hot
     - x_ss_passives_low
     - x_ff_passives_high
   * - Process, supply, temperature, passives
     - ss, 1.98 V, -40 C
     - ff, 1.62 V, 125 C
     - ss, 1.62 V, 125 C, low
     - ff, 1.98 V, -40 C, high
   * - S21 (dB), S11 (dB) at the best code
     - 13.05, -31.0
     - 11.72, -27.7
     - 11.93, -27.6
     - 13.75, -25.1
   * - best code, S21 peak (GHz)
     - 4, 1.835
     - 5, 1.79
     - 6, 1.885
     - 3, 1.735
   * - first two steps from best - 3 (dB)
     - 0.0280, 0.0174
     - 0.0251, 0.0133
     - 0.0131, 0.0063
     - 0.0350, 0.0191
   * - start-up (us)
     - 0.202
     - 0.071
     - 0.030
     - 0.179
   * - offset, nominal sample (mV)
     - -0.20
     - 0.22
     - -0.15
     - 0.36
   * - second move (cycle)
     - 7
     - 7
     - 7
     - 7
   * - held differences (mV)
     - 18.94, 17.37
     - 10.62, 5.48
     - 3.92, 4.79
     - 38.81, 34.84
   * - null-run share
     - 0.018, 0.006
     - 0.009, 0.109
     - 0.063, 0.040
     - 0.011, 0.010
   * - noise ratio (at least 3 and 2)
     - 7.52, 5.60
     - 3.28, **1.54**
     - **1.39**, **1.31**
     - 9.65, 6.93
   * - chain margin (mV, at least 100)
     - 330
     - **62**
     - **74**
     - 351

Every row of the main configuration that these benches carry is met at every crossing: S11, S21, a best code inside 3 to 12, both steps, start-up within 5 us, the offset within 2 mV and the second move by cycle 8. The best code at x_ff_passives_high is now 3 (it was 2 before the band was centred), and the calibration bench would start at code 0 there if it fell to 2.

Three of the project's calibration budgets are missed at the two hot crossings with 1.62 V, and these misses are on the pending list:

- At x_ss_passives_low the first two steps are only 0.013 and 0.006 dB, because the low MIM spread moves the best code up to 6, where S21 is flat, and the res-low bias lowers the detector's conversion at 125 C. The held differences are 3.9 and 4.8 mV against about 2.9 mV rms of decision-chain noise, which gives ratios of 1.4 and 1.3.
- At x_ff_hot the second move holds only 5.5 mV (a 0.013 dB step) against about 3.6 mV of noise, a ratio of 1.5.
- The decision chain's headroom at 1.62 V and 125 C is 74 mV for the detector's third-stage tail (x_ss_passives_low) and 62 mV for the preamplifier's second-stage pair (x_ff_hot), against the 100 mV budget. The calibration still makes its second move by cycle 7 at both, because the runs are noiseless.

Both are matters of the detection chain (its noise at 125 C and its standing drops at low supply), which is still a schematic and will be drawn next. We did not change it here.

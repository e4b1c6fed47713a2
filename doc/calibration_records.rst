Calibration records and crossings
=================================

These runs are too long for CI, so they are make targets whose results we keep here, failures too. Each runs every corner side by side with ``signoff sim`` on the transistor schematics (estimated wire loads, no layout yet). The circuit of every run below is the one of commit 94aebd9. The core, the bank and the bias have since been drawn and the Pi synthesised again for them, and the make targets now simulate the drawn blocks, but these records have not been run again, so they stand for the schematic design only.

Power-up calibration
--------------------

``make powerup`` ramps the supply from 0 over 1 us, holds reset for 5 us after the ramp (the reset time that the README requires) and then runs the calibration from three codes below the best code, with the logic co-simulated. Run "powerup", commit 324780a, whose circuits are those of 94aebd9.

.. list-table::
   :header-rows: 1

   * - Corner
     - best code
     - move2_cycle
     - held_move1_mv
     - held_move2_mv
     - settle_drift_mv
     - power_mw
   * - tt
     - 5
     - 7
     - 10.99
     - 8.28
     - 0.000
     - 11.06
   * - ss_hot
     - 4
     - 7
     - 7.94
     - 9.72
     - -0.002
     - 9.43
   * - ss_cold
     - 5
     - 7
     - 9.85
     - 6.97
     - 0.001
     - 6.04
   * - ff_cold
     - 7
     - 7
     - 9.18
     - 6.28
     - 0.000
     - 13.79

The row (second move within 8 cycles) is met at every corner. After 5 us of reset det moves by at most 2 uV over the last cycle, against 0.04 to 0.43 mV with the 300 ns reset of the CI bench, so the 5 us in the README leaves a wide margin at the slowest corner.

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

Crossings
---------

``make crossings`` runs each block's shortest bench once at four crossings of the specification's ranges that the CI corners do not cover: sparam for the core, Pi and bank, startup for the bias, and comparator (one nominal sample) for the detector, track-and-hold, preamplifier and latch. Run "crossings", commit 94aebd9.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - best code
     - S21 (dB)
     - S11 (dB)
     - step1, step2 (dB)
     - start-up (us)
     - offset (mV)
     - held step, 0.01 dB (mV)
   * - x_ss_cold
     - ss, 1.98 V, -40 C, typical
     - 5
     - 12.18
     - -24.5
     - 0.0178, 0.0092
     - 0.168
     - -0.54
     - 10.56
   * - x_ff_hot
     - ff, 1.62 V, 125 C, typical
     - 5
     - 10.36
     - -26.4
     - 0.0252, 0.0149
     - 0.038
     - 0.22
     - 4.05
   * - x_ss_passives_low
     - ss, 1.62 V, 125 C, res and cap low
     - 5
     - 11.61
     - -27.5
     - 0.0162, 0.0099
     - -0.0001
     - -0.07
     - 2.39
   * - x_ff_passives_high
     - ff, 1.98 V, -40 C, res and cap high
     - 4
     - 11.73
     - -32.3
     - 0.0286, 0.0158
     - 0.224
     - 0.37
     - 16.26

Every row of the crossings configuration is met (S11, S21, best code inside 3 to 12, both steps, start-up within 5 us, offset within 2 mV), so no block stopped working and no case had to become a new row of the main configuration. The start-up figure at x_ss_passives_low is signed: the bias is on before the supply reaches 95%.

The held step for a 0.01 dB tone step is smallest at the hot crossings (2.4 mV with low passives, 4.1 mV at ff), because the detector's conversion falls with temperature and with the res-low bias. The real steps there are 0.016 and 0.025 dB, which gives about 3.8 and 10 mV, so the plan's 4 mV worst-corner budget for the held difference is just missed at x_ss_passives_low. We did not run the whole calibration at the crossings.

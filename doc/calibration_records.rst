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

``make calibrate-mid`` runs the whole calibration from code 8, the product's start code, for 34 cycles after reset release, with the logic co-simulated. It prints the end code against the best code of the corner's sweep, the S21 that the end code gives up, and the cycle at which ``done`` rises. Run "calibrate-mid", commit 06c06bd (circuits of 94aebd9).

.. list-table::
   :header-rows: 1

   * - Corner
     - best code
     - end code
     - S21 given up (dB)
     - done at cycle
     - held difference of code 7 against 8 (mV)
     - S21(7) less S21(8) (dB)
   * - tt
     - 5
     - 8
     - 0.038
     - 7
     - -2.1
     - 0.023
   * - ss_hot
     - 4
     - 8
     - 0.082
     - 7
     - -6.3
     - 0.038
   * - ss_cold
     - 5
     - 8
     - 0.041
     - 7
     - -4.7
     - 0.026
   * - ff_cold
     - 7
     - 6
     - 0.001
     - 13
     - 4.3
     - 0.008

Both rows of this configuration (at most 0.5 dB given up, done within 32 cycles) are met at every corner, but at tt, ss_hot and ss_cold the search ends at code 8 without moving, three or four codes above the best code. These runs are kept, and the case is on the pending list.

- The search probes code 9 first, which loses correctly (by 14 to 17 mV).
- It then reverses to code 7, which is the major carry (1000 to 0111, eight units off and seven on). B tracks code 7 for two cycles, but the envelope filter (a pole near 60 ns on det) still carries part of code 9's lower level, and the carry dips the tank. B reads 2 to 6 mV below A, although code 7 is 0.023 to 0.038 dB better, so the second probe loses as well and the search ends.
- At ff_cold code 9 lies closer to code 8, the reverse probe wins, and the search ends one code from the best code, within 0.001 dB of it.

The search from three codes below the best code never reverses, so the calibration bench does not see this. The likely fixes are a third tracking cycle for a reverse probe, which costs one cycle only when the search reverses, or a faster envelope pole, which costs noise.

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

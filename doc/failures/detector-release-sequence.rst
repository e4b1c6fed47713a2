Detector release transients against the first move
==================================================

With the three-stage detector the first stage's auto-zero settled in about 100 ns, so det still drifted by about 10 mV a cycle at the calibration bench's reset release (300 ns) and the comparator bench gave no offset figure. Three attempts at a faster auto-zero missed before the fourth met the null-run budget at tt.

Attempts
--------
1. Wider first-stage auto-zero switches (3 um PMOS) with the 5 pF coupling capacitors and the 2 pF third-stage capacitors. The first stage settled with a time constant near 22 ns, but the third stage's coupling capacitors charge through the second stage's 12 kohm loads as well as the switch, near 28 ns, so det still moved by 10 mV after the release in the comparator bench. The first-stage capacitors went to 2 pF and the third-stage ones to 0.5 pF.
2. The third stage released 40 ns after the first, so that its auto-zero would store the first stage's release. It also stored the start of the first probe, whose code changes on the same edge: held_move1_mv was 0.9 mV against 5.6 mV for the smaller second step (function, tt). The delay went down to about 2 ns.
3. With the 2 ns delay the held differences were 11.4 and 8.5 mV at tt, but the null run gave 4.5 mV for the first move (share 0.39). det rose by about 6 mV after the release with the tone on and by 0.5 mV without it. Both followers rectify the carrier, so their DC levels depend on the RF load at the source. Opening the auto-zero switches changes the load that the 2 pF coupling capacitors present, and the two sources moved by 0.2 and 0.11 mV, which the first two stages amplify. Half-size dummy switches did not change this, because it is not release charge.
4. Follower source capacitors went from 1 pF to 3 pF, so the coupling capacitors' share of the RF load is small. The null run gave -0.51 and 0.35 mV against held differences of 9.2 and 7.3 mV (shares 0.06 and 0.05) at tt.

The larger source capacitors slow the sources' fall when the envelope drops (about 14 kohm and 8 kohm into 3 pF), which shrinks the held difference of a losing probe but not its sign.

Corners
-------
With the fourth attempt the calibration bench (reset released at 300 ns) gives the second move at cycle 7 at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - held_move1_mv
     - held_move2_mv
     - null_move1_mv
     - null_move2_mv
     - settle_drift_mv
   * - tt
     - 9.15
     - 7.28
     - -0.51
     - 0.35
     - 0.16
   * - ss_hot
     - 7.92
     - 9.46
     - 0.11
     - -0.19
     - 0.38
   * - ss_cold
     - 8.86
     - 6.40
     - -0.65
     - -0.48
     - 0.43
   * - ff_cold
     - 11.64
     - 7.56
     - 2.26
     - 0.93
     - 0.04

The first move keeps less of its step than the second (3.5 against 4.7 V per unit of relative amplitude at tt, 2.5 against 4.7 at ss_hot). Part of the probe's code step still reaches the third stage while its auto-zero is closed. At ss_hot the first probe also switches a unit off and two on, so the bank's dip lands in it. The null-run share at ff_cold (0.19 for the first move) is the closest to the budget.

First move lost at the slow corners
===================================

At ss_hot the calibration bench loses its first probe and reverses, so the second move toward the best code never comes. The held difference of the first move was -13 mV, and later -32 mV, against a true step of a few millivolts. With the final decision chain (two-stage preamplifier, 300 fF hold capacitors) ss_cold fails the same way, with -2.1 mV, where the first chain had given +2.4 mV. tt and ff_cold passed.

Cause
-----
Two causes were found by simulation at ss_hot (schematic). The ss_cold case has not been analysed yet.

- The auto-zero reference of the detector's gain stages is pulled down while the auto-zero switches are closed and recovers with a time constant near 100 ns, so the detector output falls by about 140 mV after the release and is still moving when A and B are held.
- Each code step dips the RF amplitude by about 0.5%, which recovers with a time constant of about 20 ns. The dip is gone with the bank code held, and it is not seen by the detector's replica, so it is a real change at the tank. The likely source is the off-state plate of the bank settling through its 100 kohm pull-down at the high resistor corner. B is held 48 ns after the step and reads low.

Attempts
--------
1. First cut of the chain: held_move1_mv -13 at ss_hot.
2. A detector with a stiffer auto-zero reference and a separate reference for the first stage removed the drift after release (held_move1_mv -10 at ss_hot, tt, ss_cold and ff_cold still at cycle 7). It raised the decision chain's offset to 2.33 mV at 3 sigma, so it was not adopted.

Fix
---
The row is now met at every corner, from several changes together:

- The calibration bench starts from the settled reset state (the note on the unsettled start).
- The bank's relative step is five to ten times larger, and its plate, gate and body settle through 20 kohm with a time constant of about 5 ns (the note on the bank step).
- Each probe is tracked for two cycles, and offset storage ends at the edge where A holds the start code.
- The detector was rebuilt with complementary followers, fast auto-zero and a 60 ns envelope pole (the notes on the detector's release and noise).

In run CI 2b841bb the second move comes at cycle 7 at every corner, with held differences of 6.4 to 11.6 mV and null-run differences of at most a fifth of them.

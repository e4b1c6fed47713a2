Detector auto-zero slower than the comparator bench's reset
===========================================================

With the three-stage detector the comparator bench (tt, no mismatch) gives no offset figure. det falls by 67 mV between the two holds with no tone step, the preamp is driven to its limits (gain 3.8 instead of about 23) and the trip point lies outside the search window.

Cause
-----
The bench releases reset 150 ns after the tone starts. The first stage's 5 pF coupling capacitors recharge through minimum auto-zero switches (near 20 kohm at the 0.65 vdd reference), a time constant near 100 ns, so the first stage still carries about 20 mV of differential error at the release. Its gain of ten saturates the second, DC-coupled stage, and det keeps drifting after the release. In a transient of the whole circuit with 1 us of reset the same detector settles to 0.03 mV per 100 ns at tt and 0.16 mV at ss_hot.

Fix
---
The first stage now has 2 pF coupling capacitors with wide switches and half-size dummies, and the third stage 0.5 pF capacitors, whose auto-zero settles through the second stage's load in about 10 ns. The third stage lets go about 2 ns after the first. The comparator bench ramps its tone in over 50 ns. The attempts on the way are in the note on detector release transients. The comparator bench gives its figure again (-1.15 to +1.19 mV at 3 sigma of 30 samples at tt), and det drifts by 0.04 to 0.43 mV over the last cycle of the calibration bench's 300 ns reset at the four corners.

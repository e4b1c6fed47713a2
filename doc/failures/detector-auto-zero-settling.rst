Detector auto-zero slower than the comparator bench's reset
===========================================================

With the three-stage detector the comparator bench (tt, no mismatch) gives no offset figure. det falls by 67 mV between the two holds with no tone step, the preamp is driven to its limits (gain 3.8 instead of about 23) and the trip point lies outside the search window.

Cause
-----
The bench releases reset 150 ns after the tone starts. The first stage's 5 pF coupling capacitors recharge through minimum auto-zero switches (near 20 kohm at the 0.65 vdd reference), a time constant near 100 ns, so the first stage still carries about 20 mV of differential error at the release. Its gain of ten saturates the second, DC-coupled stage, and det keeps drifting after the release. In a transient of the whole circuit with 1 us of reset the same detector settles to 0.03 mV per 100 ns at tt and 0.16 mV at ss_hot.

Fix
---
Open. Wider switches settle faster but their release charge, times a gain near 200, reaches det. The likely fix is a fast auto-zero path for the first part of reset only, or a longer reset in the bench, which the product's 5 us reset allows.

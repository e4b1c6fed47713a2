More degeneration made the input more capacitive
================================================

Raising L_s to lift R2 moved C_dev the wrong way, and a gate-source MIM (Cex) only cost gain.

Cause
-----
The loss of L_s at Q = 5 is multiplied by the current gain of the device (omega_T over omega, about 5), which is above the coil's Q.

Fix
---
Cex was left out and M1 was widened to 1008 um, so that its own Cgs sets the input capacitance. L_s is 1.6 nH.

Centring the output tank pushed the Pi over its loss budget
===========================================================

L_d was cut from 12 to 10.5 nH to move the S21 peak at the best code from 1.71 to 1.80 GHz at tt. The core's input resistance at the gate then rose from 62 to 68 ohm at tt, and the Pi synthesised for it lost 2.017 dB, above the 2 dB budget. A larger virtual resistance would lower the loss, but C_L then fell below the bank's own capacitance at code 4.

Cause
-----
With the tank resonant at 1.8 GHz, the drain impedance at 1.8 GHz is real and larger. The Miller current through M1's gate-drain capacitance then adds to the real part of Y11 with the opposite sign, so 1/Re(Y11) grows. The old tank, resonant near 1.7 GHz, presented a partly inductive load at 1.8 GHz.

Fix
---
L_s was cut from 1.1 to 0.95 nH, which brings the input resistance back to 65.0 ohm at tt (C_dev 1.65 pF). The Pi synthesised for it loses 1.962 dB and puts the best code at 4 for the MIMs at 1.0 and 1.17 of nominal and at 5 for 0.85. The noise figure at ss_hot went down from 5.10 to 4.90 dB (signoff sim, noise).

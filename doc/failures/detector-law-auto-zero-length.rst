Detector law taken before the detector had settled
==================================================

To shorten the model bench, the detector's auto-zero was released 300 ns after the tone started instead of 600 ns. det then rested at 1.72 V at tt instead of 1.53 V, and the step of 5% upward reached 1.79 V, so the law's upward swing shrank to a third.

Cause
-----
The follower's gate bias (1.8 pF through about 46 kohm) and the source capacitors move for a few hundred nanoseconds after the tone starts. An auto-zero released in that time stores an unsettled state, and det keeps the difference afterwards.

Fix
---
The bench keeps the 600 ns auto-zero. Released at 1.5 us instead, det rests 15 mV lower and the steps move by the same amounts within 6%, so 600 ns is settled for the law. The product holds reset for 5 us. The time step was raised from 20 ps to 40 ps instead, which moved no level by more than 0.2 mV (runs with the 300 ns auto-zero).

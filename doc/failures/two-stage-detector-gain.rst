Two-stage detector short of the held-difference budget
======================================================

With two DC-coupled gain stages after the complementary followers, a 0.010 dB step (1.15e-3 of amplitude) moved det by 1.4 mV at the hold (100 ns after the step) at tt and 0.84 mV at ss_hot, against the budget of 8 mV typical and 4 mV at the worst corner. The figures come from a transient of the whole circuit with the -30 dBm tone stepped in amplitude at the best code.

Cause
-----
The followers convert only about 54 mV per unit of relative amplitude into their source difference at tt, well below the carrier amplitude at the gate (about 150 mV). The gate's DC level rises with the RF amplitude, which the PMOS source follows, so the PMOS follower adds little to the envelope.

Fix
---
A third stage, AC-coupled and auto-zeroed like the first, so the offset of the first two stages never reaches det.

Comparator bench time step
==========================

To keep the 30-sample mismatch run near 8 minutes, the comparator bench's largest time step was raised from 20 ps to 40 ps, with five bisection steps in place of eight. On the first mismatch sample (seed 1, tt) the offset figure moved from +0.49 mV at 20 ps to -0.48 mV at 40 ps, and the tone step's conversion fell by 19%.

Cause
-----
At 40 ps the 1.8 GHz carrier has 14 points a period, and gear integration damps it, so the followers rectify a smaller tone and the two holds carry different numerical errors.

Fix
---
The bench uses 30 ps. On the same sample it gives +0.48 mV (0.01 mV from the 20 ps figure) and a conversion within 4%, at about 2.2 minutes a sample.

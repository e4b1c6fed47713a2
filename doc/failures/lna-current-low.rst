LNA current of 3.9 mA instead of 5.5 mA
=======================================

The first core drew 3.9 mA at tt from a mirror ratio meant for 5.5 mA.

Cause
-----
The cascode gate sat on a divider at 0.75 of vdd, which left M1 with about 0.5 V across it, well below its mirror reference.

Fix
---
M2's gate goes straight to vdd.

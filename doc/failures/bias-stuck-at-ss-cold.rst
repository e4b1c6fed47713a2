Bias stuck at 3.5 uA at ss_cold
===============================

The constant-gm bias settled at 3.5 uA instead of its design current at ss_cold.

Cause
-----
The regular PMOS threshold is about 1 V there, and the start-up device, which ran from pbias to nbias, let the loop rest with pbias close to nbias.

Fix
---
The mirror uses LVT PMOS devices, and the start-up device now pulls pbias toward vss until the NMOS side conducts.

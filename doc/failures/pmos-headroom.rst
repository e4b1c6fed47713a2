No headroom for regular PMOS in the chain
=========================================

The reference vref sat at 0.73 V and the auto-zero switches were nearly off.

Cause
-----
pfet_01v8 needs 1.08 V (tt) to 1.20 V (ss_cold) of gate-source voltage at 5 uA.

Fix
---
Switches, mirror diodes and the reference use pfet_01v8_lvt, whose shortest length is 0.35 um.

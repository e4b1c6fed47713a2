Latch biased toward its previous decision
=========================================

A lone +2 mV input still gave cmp = 0.

Cause
-----
The NAND SR latch loaded the two StrongARM outputs differently depending on its state, which added about 11 mV toward the previous decision.

Fix
---
Matched inverters buffer the StrongARM outputs ahead of a NOR SR latch.

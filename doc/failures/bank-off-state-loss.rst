Bank off-state Q of 5
=====================

The first bank had a Q of 5.3 at code 0 in its AC sweep at tt, far below the 30 that the synthesis assumes for a MIM.

Cause
-----
The off-state pull-down (res_high_po, 0.35 x 20 um, about 19 kohm) sat across the switch's drain capacitance, whose reactance at 1.8 GHz is about 4 kohm. The resistor then dominated the loss of every off unit.

Fix
---
The pull-down was lengthened to 110 um (about 100 kohm), which keeps the plate at vss for DC but leaves the off unit with a Q near 20. The switch width was set for an on-state Q of about 40 at ss_hot, and the unit MIM was shrunk to 70 fF, because the switch's off capacitance sets how much of C_L the bank can span.

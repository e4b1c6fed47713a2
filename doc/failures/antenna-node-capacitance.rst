Drawn DC block moved the best code to 1
=======================================

With the drawn core, bank and bias in the whole circuit, the S21 sweep at tt peaked at code 1 although the Pi had been synthesised to meet C_L at code 4.

Cause
-----
The 30 pF DC block is sixteen 30 um MIM units with their bottom plates on ``rf_in``. Extraction gives those plates 228.5 fF to vss, and ``pi_a``'s wiring another 16.4 fF. Behind a 30 pF block (3 ohm at 1.8 GHz) the antenna node is nearly the same node as ``pi_a``, so the 245 fF adds to C_L, which the synthesis did not know about. That is worth about two and a half codes of the bank.

Fix
---
- ``whetra.match pi`` takes the antenna node's capacitance as ``--c-port`` and evaluates it ahead of the DC block, so it comes off the fixed C_L MIM.
- With 245 fF there, C_L could only be met at code 4 with a virtual resistance that cost more than 2 dB. The bank's switch was made smaller (see the note on the bank's off-state residue) and L_s was lowered from 1.6 to 1.1 nH, which brings R2 at tt from 75.6 to 64.0 ohm. The Pi now loses 1.963 dB.
- The S21 sweep at tt then peaks at code 4 (``make bench BENCH=sparam CORNER=tt``, core with capacitance only, S21 12.90 dB, S11 -37.6 dB).

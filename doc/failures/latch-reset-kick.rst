Latch reset kicked the preamplifier
===================================

At the rising clock edge the preamplifier outputs jumped by about 150 mV, at the moment a hold switch opened and offset storage was released.

Cause
-----
The StrongARM's reset couples back into its inputs.

Fix
---
The preamplifier releases offset storage about 7 ns after oos falls and the latch clock is delayed by about 2 ns, both by small RCs.

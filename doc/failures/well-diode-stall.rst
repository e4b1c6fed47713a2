Supply ramp stalled by the well diode model
===========================================

The 100 us supply ramp did not finish at ss_hot.

Cause
-----
The kit's p-well to deep n-well diode model stalled the transient under the hsa compatibility mode that the sign-off tool sets. The same deck finished in seconds without that mode.

Fix
---
The well junction is a linear capacitor estimate until the block is drawn and extracted.

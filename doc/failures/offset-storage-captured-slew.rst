Offset storage captured the detector's slew
===========================================

The first two-stage preamplifier gave a decision-chain offset of 2.87 mV sigma over 30 samples at tt.

Cause
-----
The input short opened with the interstage reset, about 7 ns before the output reset, while the detector was still slewing after its own release, so the stored offset held gain times the hold difference.

Fix
---
The input short now opens with the output reset, the last release, and its PMOS is wider. The offset over 30 samples is 0.42 mV sigma.

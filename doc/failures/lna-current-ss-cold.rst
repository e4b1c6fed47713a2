LNA current below 0.6 of typical at ss_cold
===========================================

The core drew 3.25 mA at ss_cold, below 0.6 of 5.5 mA.

Cause
-----
The mirror lost about 11% there because M1 has less drain voltage than its reference.

Fix
---
An LVT cascode and a 1:61 mirror give 3.39 mA at ss_cold. This cost about 2.5 dB of P1dB at tt, which is still -17.4 dBm.

Noise source 27 K too hot
=========================

The first noise bench read the noise figure 0.39 dB high.

Cause
-----
In ngspice 45, a resistor given temp=16.85 in .noise ran 27 K hotter than asked.

Fix
---
The bench sets the source resistor's temperature with dtemp relative to the circuit temperature, and checks that the source's share of the output noise equals 1/F within 1%.

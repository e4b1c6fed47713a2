Start-up of 1.08 us at ss_cold
==============================

The LNA current reached a quarter of its typical value 1.08 us after the supply at ss_cold.

Cause
-----
The gate's DC node charges the 30 pF DC block through L_pi, through a 10 kohm gate resistor.

Fix
---
The gate resistor is 5 kohm. Start-up is 0.49 us at ss_cold, for 0.04 dB more noise figure and 0.04 dB less S21.

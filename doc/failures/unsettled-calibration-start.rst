Calibration started from an unsettled chain
===========================================

In the first calibration bench the auto-zero nodes of the detector started near 0.06 V and dragged the auto-zero reference (``xdet.vb``) from 1.23 V to 0.43 V. At reset release (200 ns) it was still 0.15 V short at ss_hot, and det fell by 140 mV across the first compare.

Cause
-----
The logic's outputs reached their reset values only at the first clock edge, because an ``always_ff`` on ``negedge rst_n`` does not fire while ``rst_n`` starts low. Before that edge, and through the operating point, d_cosim drives its outputs low: bank code 0, both hold switches open and offset storage off. The floating auto-zero nodes then took whatever the operating point left on them.

Fix
---
- The logic gates its registered outputs with ``rst_n``, so the reset state shows from time zero without a clock edge.
- d_cosim still drives its outputs low during the operating point, before Icarus runs. For the first nanosecond the calibration bench ORs the reset values into the logic's outputs with XSPICE gates, so the operating point is the reset state. From 0.2 ns on the logic drives the same values itself.
- The bench prints ``settle_drift_mv``, the drift of det over the last clock cycle before release, beside the held differences.

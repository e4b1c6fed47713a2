Done never seen by the calibration bench
========================================

The first runs of ``make calibrate-mid`` printed no ``done_cycle`` at any corner, although the logic had ended its search and ``done_n`` was low.

Cause
-----
The bench tested ``if (v(done_n)[i] lt half) & ...``. ngspice reads an indexed vector inside an ``if`` condition wrongly, and the condition never held. The same comparison in a ``let`` gave 1.

Fix
---
The comparison is made in a ``let`` (``done_low``) and the ``if`` tests that scalar. A small deck with the logic alone gave ``done_cycle`` 7, as the testbench predicts, and the mid-scale runs then printed it at every corner.

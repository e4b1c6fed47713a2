Logic: start code loaded by an asynchronous load
================================================

Synthesis of the first calibration logic left eight flops unmapped.

Cause
-----
The code registers took ``start_code`` while reset was asserted, which is an asynchronous load. The sky130hd library has no flop with a data-dependent asynchronous load.

Fix
---
The code registers have no reset of their own. They load ``start_code`` on every clock edge while ``rst_n`` is low, and ``code`` and ``cal_code`` show ``start_code`` through a select on ``rst_n`` until release. The reset must therefore span at least one clock edge, which the reset time in the README does by far.

Logic: start code loaded by an asynchronous load
================================================

Synthesis of the first calibration logic left eight flops unmapped.

Cause
-----
The code registers took ``start_code`` while reset was asserted, which is an asynchronous load. The sky130hd library has no flop with a data-dependent asynchronous load.

Fix
---
The registers now have a plain asynchronous reset, and a ``seeded`` flag selects ``start_code`` until the first clock edge after reset. ``code`` can glitch for a moment at that edge, but both inputs of the select are then equal.

Trim search lost its state
==========================

The comparator bench's bisection lost its bounds after the first step.

Cause
-----
Vectors made with let vanish when reset and tran start a new plot.

Fix
---
The bisection keeps its state in control variables (set), which also serve as the alterparam argument.

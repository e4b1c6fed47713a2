First move's noise estimated at the wrong spacing
=================================================

The first move's held difference over its noise was 2.88 at ss_hot in run CI cedbccf, against 3. The noise deck weighed every noise source as if the two held samples were 150 ns apart.

Cause
-----
Before changing the detector again we compared the held difference at ss_hot with the detector's settled step. The first move (code 1 to 2, 0.0284 dB) holds 8.35 mV. The detector law of the model bench (slope 27.6 at 125 C, tank amplitude 0.143 V) gives 12.9 mV settled, and the envelope pole (91 ns) settles 67% of it in the 100 ns of tracking, which is 8.6 mV. The bank's code step therefore costs about 0.3 mV at the hold, and the null run shows -0.37 mV of the remaining artefacts. The shortfall is noise, 2.83 mV of it from the decision chain, mostly the detector's own.

The first move's reference is held at the first clock edge after release and its probe two edges later, so its samples are 100 ns apart. Only from the second move on does the reference come from the move before, 150 ns ahead of the probe. The detector's noise is mostly flicker and the envelope pole passes little above 2 MHz, so the difference of two closer samples carries less of it. In the same way the preamplifier's output offset storage opens at the first edge, 125 ns before the first decision and 275 ns before the second.

Fix
---
- The chain noise deck weighs the detector and the envelope noise with the spacing of each move (100 and 150 ns) and the preamplifier's noise with the time since its offset storage opened (125 and 275 ns), and prints the first move's figures as well.
- At ss_hot the first move's detector noise falls from 2.78 to 2.47 mV and its ratio rises from 2.88 to 3.23 (function bench at ss_hot, run by hand after the change). The second move's figures did not move.
- The model bench still draws one noise figure (the second move's spacing) for every decision, which is pessimistic for the first compare of a search.

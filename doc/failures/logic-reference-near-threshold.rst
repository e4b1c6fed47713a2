Logic reference could not call a clipped compare
================================================

The first logic bench stopped with an error at a peak at code 0 from start code 7. Two codes near the peak compared within 0.2 mV of the threshold once the 2 mV offset was added, and the reference search refused to predict the outcome.

Cause
-----
The detector law clips, so far from the auto-zero point the held levels of neighbouring codes differ by less than the comparator offset. Which way the comparator goes there depends on the last tenth of a millivolt of the simulation.

Fix
---
For a compare within 0.2 mV of the threshold the reference follows both outcomes, and a run passes when its record matches one of the records that the reference allows. The other compares are still called exactly.

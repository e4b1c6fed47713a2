Whole-circuit runs too slow for CI
==================================

Run CI 985917c took 41.7 minutes on 8 cores, against the 30 minutes that we allow the CI on our machine. Its longest calibration transient took 610 s at ff_cold, over a third of the bench's 20-minute time-out, and the two-tone and compression runs took 557 and 445 s. A machine 2.8 times slower would have timed out the calibration.

Cause
-----
The whole circuit took the bank, the bias and the new decoupling block from the sign-off's own capacitance extraction, which keeps one transistor instance for every finger. The decoupling block alone brought 352 fingers, the bank 124 and the bias 64, against about 100 transistors in the rest of the circuit (the core already had its fingers merged). Every time step of every whole-circuit transient evaluated all of them. Shortening the transients or raising the time step was not the fix, because the step is set by the 1.8 GHz carrier.

Fix
---
- ``make extract`` extracts the bank, the bias and the decoupling block as it already did the core (capacitance only) and merges the fingers that share their four nets into one instance with ``m`` set to their count, keeping the total junction area and edge. The blocks' own configurations still sign off their own extractions.
- The whole circuit now carries 34 bank, 12 bias and 8 decoupling instances in place of 540.
- At tt the calibration figures moved by 0.001 mV on the first held difference, 0.04 mV on the second and 0.05 to 0.06 mV on the null-run differences, and the two-tone intercept by 0.003 dB (the function and two-tone benches at tt, each run once on the decks of run CI 985917c and once after the change).
- The start-up fault now rebuilds the bias's merged extraction, because the whole circuit no longer extracts the bias itself.

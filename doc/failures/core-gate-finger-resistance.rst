Gate finger resistance of the core cost 4.6 dB of S21
=====================================================

With the core extracted with wire resistance, S21 of the whole circuit at tt fell from 11.5 dB (capacitance only) to 6.9 dB. Dividing the extracted resistors of the gate net by 1000 in a copy of the netlist brought back 2.5 dB, and doing the same on the vdd net, which holds M2's gate, brought back another 2.5 dB.

Cause
-----
M1 was drawn as 72 fingers of 24 um and M2 as 14 fingers of 24 um. A 24 um finger of 0.15 um poly is about 7.7 kohm end to end, and Magic lumps each finger's gate terminal at its centre, about 2 kohm from the bars even with both ends fed. That left about 28 ohm in series with M1's gate and 140 ohm between M2's gate and vdd. Gate resistance adds straight to the noise figure as well.

Distributed gate resistance fed from both ends is R/12 for each finger, so Magic overstates it about three times. The fix is the same either way.

We measured the resistance from the port to every device terminal of each net in ``build/extracted/lna_core.spice``. The median is divided by the finger count. The second figure has every terminal of the net joined, so it also holds the shared bars, spines and contacts.

==============================  =============  ===========  ==================
Net                             Fingers        Median/n     All terminals
==============================  =============  ===========  ==================
gate, 72 x 24 um (before)       72             27.6 ohm     33.6 ohm
vdd, 14 x 24 um (before)        14             142 ohm      156 ohm
gate, 288 x 6 um                288            2.1 ohm      4.2 ohm
vdd, 60 x 5.6 um                60             9.4 ohm      13.1 ohm
==============================  =============  ===========  ==================

Fix
---
- M1 is three rows of 96 fingers of 6 um and M2 is 60 fingers of 5.6 um, for the same 1728 um and 336 um of width.
- Every finger is fed from both ends. The generator contacts alternate ends at l 0.15, so short poly links join each finger's open end to its neighbour's contact, and metal 1 bars run along both ends of every row to gate spines on both sides.
- The rows alternate which half carries the source, so neighbouring rows share their metal 2 bands. Metal 3 combs join the source bands and the m1d bands, and the top band is m1d, which runs straight up into M2.
- M2's gate spines meet vdd on both sides, through a metal 3 strap under M2 and a wide strap to the vdd trunk and the bypass.

Short fingers make the extracted core slower to simulate, because every finger is a device of its own with its own terminal nodes. How the fingers are joined matters as much. A ring of its own around each row of M1 and one poly bar along each row both gave Magic dense resistor meshes on the source and gate nets, which the simulator factors slowly.

==========================================  ==========================
Core layout                                 S21 sweep at tt, 16 codes
==========================================  ==========================
72 x 24 um                                  about 1 minute
288 x 6 um, ring per row, poly bars         17 minutes
288 x 6 um, one body ring, poly bars        5.9 minutes
288 x 6 um, one body ring, poly links       2.6 minutes
==========================================  ==========================

With SPARSE the calibration transient at tt ran about five times slower than with the 24 um core (9 ns against 50 ns of circuit time in the first 90 s), past the bench's 20 minute limit. Most of the remaining cost is the isolated p-well. Magic gives it 4.4 kohm per square and cuts it into one strip for each finger column, so every finger's body terminal hangs on its own resistor network on the source net. Joining all body terminals in one node in a copy of the netlist cut the matrix factoring time of the Y11 bench from 0.28 s to 0.08 s. Fingers of 12 um instead of 6 um cut it by only about a quarter, at 7.5 ohm of gate resistance.

Every simulation now runs on KLU, which takes the S21 sweep to well under a minute, but the calibration transient with the resistance mesh still ran at about 0.5 ns of circuit time a second, against about 1.3 with capacitance only. The whole circuit's configuration therefore extracts the core with capacitance only, and ``make rf-rc`` runs the S11, S21 and noise figure rows again at every corner with the core's wire resistance. The core's own configuration signs it off with resistance.

The input figures at 1.8 GHz with the coils (``bench/lna_core_y11.sp``, L_s = 1.6 nH) were:

=========  ===========  ============
Corner     R2 (ohm)     C_dev (pF)
=========  ===========  ============
tt         75.6         1.200
ss_hot     76.7         1.301
ff_cold    69.9         1.178
=========  ===========  ============

The Pi was synthesised again with L_s lowered to 1.1 nH (R2 = 64.0 ohm, C_dev = 1.49 pF at tt) and the drawn bank's own unit figures (see the note on the bank's off-state residue).

The isolated p-well is now 1406 um^2 with 160 um of edge. Its junction to the deep n-well, less what extraction gives as overlap, is 226 fF, against 188 fF before. The Y11 bench and ``circuit/whetra.spice`` both carry it.

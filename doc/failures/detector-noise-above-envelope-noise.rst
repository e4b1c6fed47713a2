Detector noise above the LNA's envelope noise
=============================================

With three stages the detector's own noise in a held difference (two samples 150 ns apart, estimate from .noise) is 3.1 mV at tt, ss_hot and ff_cold and 1.8 mV at ss_cold, at the track-and-hold input. The LNA's envelope noise there is about 1.8 mV (env_noise_rel of 2.3e-4 times the chain's conversion). The held difference over its noise stays near 2 for a 0.010 dB step, against the goal of 3. This is still open.

Cause
-----
The follower difference carries only about 54 mV per unit of relative amplitude, so the LNA's envelope noise there is only 4 to 5 nV/sqrt(Hz). At 0.5 to 2.5 MHz the largest terms at det are the flicker noise of the first-stage pair and of the PMOS follower, then the thermal noise of both followers, the first-stage pair and the gate resistor, which cancels only in part because the two followers' baseband gains differ.

Attempts
--------
1. Mirrored follower tails: the bias noise dominated (the follower tail note).
2. Resistor tails, two stages: 0.68 mV of detector noise against 0.37 mV of LNA envelope noise at det (tt), and too little gain.
3. Three stages, first-stage pair at 0.3 um: 4.1 mV at tt. A 1 um first-stage pair with 5 pF coupling capacitors brought it to 3.1 mV.

4. Faster auto-zero with 2 pF first-stage coupling capacitors and 3 pF follower source capacitors (the release note): the detector's noise is 2.8 mV at tt and ss_hot. With the widened bank the function bench gives noise ratios of 3.10 and 2.38 at tt, 2.71 and 3.05 at ss_hot, 4.99 and 3.57 at ss_cold, and 3.50 and 2.14 at ff_cold. The first move at ss_hot (2.71) is still under 3, because it keeps only about half of its 0.028 dB step.

Next steps are a follower conversion closer to the carrier amplitude (NMOS follower deeper in weak inversion, matched baseband gains of the two followers), a PMOS follower with more area, and more current in the first stage.

Co-simulated logic serves one analysis
======================================

The first calibration bench ran the code sweep (``op`` and ``ac``) and the calibration transient in one ngspice run. Every analysis after the first printed "This VVP simulation has already run and can not be reused", the logic's outputs stayed at their initial values, and the sweep read the same S21 for all 16 codes.

Cause
-----
d_cosim starts one Icarus process when the circuit is loaded, and that process cannot be rewound. ``reset`` between analyses does not start a new one.

Fix
---
The bench is now a command (``python3 -m whetra.function``) that runs two decks with the corner's header and netlist: ``bench/function_sweep.sp`` with the bank code from sources, then ``bench/function.sp`` with the logic, started at the best code less three.

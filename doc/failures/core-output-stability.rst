Drawn core lost its stretch stability margin
============================================

With the drawn core in the whole circuit, the least Rollett factor from 0.1 to 6 GHz fell to -0.82 at ss_hot, -0.55 at ss_cold and 0.72 at tt (run CI 4bf07de, stability). It was 1.75 at worst with the schematic core. Only ff_cold (1.18) kept the stretch row. At ss_hot |S22| reached 1 at 5.55 GHz and kept rising, so the output showed a negative resistance well above the band.

Cause
-----
We removed each coupling of the core's capacitance extraction in turn from a copy of the ss_hot stability deck. Only two moved the factor:

| Coupling removed | Least factor at ss_hot |
|---|---|
| none | -0.82 |
| drain to m1d, 66 fF | 2.93 |
| src to vdd, 193 fF | 0.68 |
| m1d to src, 413 fF | -1.05 |
| drain to m1d at half its value | 1.78 |

The loop is M2 as a common-gate stage with a capacitor from its drain to its source. Together with the capacitance from m1d to its gate (vdd) this is a Colpitts divider, and the drain sees a negative resistance of about gm2/(omega^2 C1 C2). The 66 fF came from the kit's transistor generator, which by default runs metal 1 the whole length of every contact stripe, so that neighbouring source and drain stripes face each other along every finger. The same stripes gave most of the 413 fF from m1d to src in M1.

A series resistance in the cascode's gate made the factor worse (-1.1 to -1.3 for 5 to 20 ohm), and a drain RC or an RC at m1d restored it only at a cost of 1.2 to 1.6 dB of S21 at ss_hot.

Fix
---
M1 and M2 are drawn with the generator's metal 1 on the half of each stripe that the core's own via to metal 2 uses (40% of the stripe). The extraction then gives 30 fF from drain to m1d and 225 fF from m1d to src. With the rest of the changes for the package and the band centre, the least factor is 2.8 to 8.3 with the core's capacitance and stays above 1 with its wire resistance (see the README for the run).

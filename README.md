# Whetra

Whetra is a 1.8 GHz cascode LNA macro for a cellular-band receiver on SKY130. It gives at least 9 dB of gain from -40 to 125 C on a 1.62 to 1.98 V supply, and it re-centres its own input Pi-match at power-up. A 4-bit MIM bank on the antenna-side shunt of the Pi is stepped by hill-climbing logic, which compares the envelope of the LNA's resonant load at neighbouring codes through a detector, a two-capacitor track-and-hold and a comparator with offset storage.

The input Pi is sized by loss-aware synthesis. Each L-section is solved with the coil at Q = 5 and the MIM at Q = 30, in the direction in which it is driven, and the two series inductors are summed into one coil (`whetra/match.py`, after Kumar, Singh and Dutta, "Analytical design technique for real-to-real single- and dual-frequency impedance matching networks in lossy passive environment", IET Microwaves, Antennas & Propagation, 2018, Sections 3 and 4). The synthesis writes the Pi (its coil and the on-core capacitors) into `circuit/pi_match.spice` from the core's simulated Y11, so the generated file is the one source of the coil's value.

## Block diagram

```
 rf_in -- Cdc --+-- L_pi (coil) --+-- gate -- M1/M2 cascode -- drain --+-- L_d (coil) to vdd
                |                 |             |                      +-- Ctap1/Ctap2 -- rf_out (50 ohm)
         C_L + bank[3:0]         C_R       L_s (coil) to vss           +-- detector (auto-zeroed gain)
                                                                             |
                                                              track-and-hold A/B -- preamp (OOS) -- StrongARM -- cmp
 bias (constant-gm, start-up) -> LNA mirror, detector, preamp
 cal_fsm: cmp in; bank code, track_a, track_b, oos out
```

| Block | File | Ports |
|---|---|---|
| LNA core | `circuit/lna_core.spice` | rf_in pi_a gate src drain rf_out ibias vdd vss |
| Pi coil and capacitors (generated) | `circuit/pi_match.spice` | pi_a gate vss |
| Bank on C_L | `circuit/bank.spice` | node b0 b1 b2 b3 vdd vss |
| Constant-gm bias | `circuit/bias.spice` | ilna idet ipre vdd vss |
| Envelope detector | `circuit/detector.spice` | drain det oos idet vdd vss |
| Track-and-hold | `circuit/track_hold.spice` | det hold_a hold_b track_a track_b vdd vss |
| Preamplifier | `circuit/preamp.spice` | hold_a hold_b out_p out_n oos ipre vdd vss |
| Latch | `circuit/latch.spice` | in_p in_n clk cmp vdd vss |
| Coil model | `circuit/coil.spice` | a b (l, q, f0) |
| Top level | `circuit/whetra.spice` | rf_in rf_out clk code0..3 track_a track_b oos cmp vdd vss |
| Calibration logic | `rtl/cal_fsm.sv` | clk rst_n cmp start_code[3:0], code[3:0] track_a track_b oos cal_code[3:0] done |

## Layout

The LNA core, the bank and the bias are drawn in Magic with the kit's device generators, one Tcl script a block (`layout/lna_core.tcl`, `layout/bank.tcl`, `layout/bias.tcl`). `make layout` writes their GDS into `build/gds`. The coils stay lumped models outside the core, and the detector, track-and-hold, preamplifier and latch are not drawn yet.

- LNA core. M1 is three rows of 96 fingers of 6 um, every finger contacted at both ends, in an isolated p-well tied to its source inside a deep n-well on vdd. M2 (60 fingers of 5.6 um) sits straight above it, so m1d is short. Substrate taps ring both devices, and the DC block and output tap MIMs sit next to their nodes.
- Bank. Fifteen unit cells (a 154 fF MIM over a six-finger switch in its own p-well) in one row of 18 slots with a dummy at each end and one in the centre. The bits are spread as 3 2 3 1 3 2 3 0 D 3 2 3 1 3 2 3, and every unit reaches the node bus through the same wiring.
- Bias. The matched pair and the mirror outputs are interdigitated with dummies, the degeneration resistor is one piece with dummies, and the start-up branch sits 15 um away in its own guard rings.

![LNA core](doc/plots/lna_core_layout.png) ![Bank](doc/plots/bank_layout.png) ![Bias](doc/plots/bias_layout.png)

The pictures are made from the GDS by `make layout-plots` (`whetra/layout_plot.py`).

Each drawn block has its own sign-off configuration with one row on the block alone, at tt, ss_hot and ff_cold:

| Block | Configuration | Row | Parasitics |
|---|---|---|---|
| LNA core | `signoff/lna_core.toml` | input resistance 1/Re(Y11) at 1.8 GHz with the coils, 42 to 76 ohm | capacitance and wire resistance |
| Bank | `signoff/bank.toml` | smallest code step over the mean step, at least 0.9, also with the kit's well junction added | capacitance |
| Bias | `signoff/bias.toml` | LNA mirror current after a 1 us supply ramp, 97 to 140 uA | capacitance |

## Operation

The clock runs at 20 MHz. Reset (`rst_n` low) must stay asserted for at least 5 us after the supply has reached its final value, and must span at least one clock edge, so that the bias, the gate and the detector have settled and the code registers hold the start code before the search starts. The logic shows its reset state as soon as `rst_n` is low, without a clock edge. During reset the preamplifier stores its output offset, the detector's gain stages are auto-zeroed and both hold capacitors track the start code.

At the first rising edge after release, offset storage ends, capacitor A holds the start code and the code steps to the first probe. Every probe then follows the same pattern:

| Edge | Action |
|---|---|
| n | the code steps to the probe, and the capacitor that does not hold the best code starts tracking |
| n + 2 | that capacitor holds, after two cycles of tracking |
| n + 2, falling | the latch compares the two held levels |
| n + 3 | the decision is taken, and the next probe's code step comes with it |

A probe costs three cycles, so from three codes below the best code the first move comes at cycle 4 and the second at cycle 7. A losing probe reverses the search once, and two losing probes end it (`done`). The search stops after ten compares, which a search from code 8 never needs, so that `done` comes within 31 cycles whatever the comparator decides.

| Signal | Direction | Meaning |
|---|---|---|
| rf_in | in | antenna, 50 ohm |
| rf_out | out | LNA output, 50 ohm |
| clk | in | 20 MHz calibration clock |
| rst_n | in | calibration restarts on its release |
| start_code[3:0] | in | first bank code, tied to 8 in the product |
| cal_code[3:0] | out | best code accepted so far |
| done | out | asserted when the search has ended, until the next reset |

## Results

All figures are from transistor schematics with estimated wire loads (no layout is extracted yet). The sign-off figures come from `signoff run signoff/whetra.toml` in the CI script on a clean clone of commit 2b841bb with an empty HOME (run "CI 2b841bb", 21 minutes on 8 cores). Its verdict was SIGNOFF OPEN: every failure is on `signoff/pending`, and the start-up fault was caught at all four corners. The records outside CI are in the calibration records note (runs "powerup", "calibrate-mid" and "crossings").

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| S11 at the best code | at most -8 dB | -26.4 dB | ff_cold | CI 2b841bb, sparam | met |
| S21 at the best code | at least 9 dB | 10.77 dB | ss_cold | CI 2b841bb, sparam | met |
| Noise figure, coils included | at most 7 dB | 5.24 dB | ss_hot | CI 2b841bb, noise | met |
| Input P1dB | at least -22 dBm | -16.8 dBm | ff_cold | CI 2b841bb, compression | met |
| Supply power, calibration running | at most 16 mW | 11.06 mW | tt | CI 2b841bb, function | met |
| Second move from best - 3, typical | at most 8 cycles | 7 | tt | CI 2b841bb, function | met |
| Second move from best - 3, every corner | at most 8 cycles | 7 | every corner | CI 2b841bb, function | met |
| Bias start-up, 1 us and 100 us ramps | at most 5 us | 0.528 us | ss_cold | CI 2b841bb, startup | met |
| Decision-chain offset, 3 sigma of 30 samples | within 2 mV | -1.15 to +1.19 mV | tt | CI 2b841bb, comparator | met |
| First S21 step from best - 3 (project row) | at least 0.010 dB | 0.0152 dB | ff_cold | CI 2b841bb, sparam | met |
| Second S21 step from best - 3 (project row) | at least 0.006 dB | 0.0081 dB | ff_cold | CI 2b841bb, sparam | met |
| First move, held difference over its noise (project row, estimate from .noise) | at least 3 | 2.71 | ss_hot | CI 2b841bb, function | unmet, pending |
| Second move, held difference over its noise (project row, estimate from .noise) | at least 2 | 2.14 | ff_cold | CI 2b841bb, function | met |
| Null-run difference over the held difference, first move (project row) | at most 0.25 | 0.194 | ff_cold | CI 2b841bb, function | met |
| Null-run difference over the held difference, second move (project row) | at most 0.25 | 0.123 | ff_cold | CI 2b841bb, function | met |
| Decision-chain Vds less Vdsat (project row) | at least 100 mV | 113 mV | ss_hot | CI 2b841bb, function | met |
| Calibration error and cycles, model S21 | | not built | | | pending |
| Logic bench and flow | | not built | | | pending |
| S11 (stretch) | at most -12 dB | -26.4 dB | ff_cold | CI 2b841bb, sparam | met |
| IIP3 (stretch) | at least -10 dBm | -4.9 dBm at ff_cold, no figure at ss_hot | ff_cold, ss_hot | CI 2b841bb, twotone | met where measured, pending at ss_hot |
| Rollett factor, 0.1 to 6 GHz (stretch) | above 1 | 1.75 | ff_cold | CI 2b841bb, stability | met |
| Start-up at -40 and 125 C (stretch) | at most 5 us | 0.528 us | ss_hot at -40 C | CI 2b841bb, startup | met |
| Calibration from a supply ramp, reset 5 us after it | at most 8 cycles | 7 | every corner | powerup | met |
| Calibration from code 8, S21 given up and cycles | 0.5 dB, 32 cycles | 0.082 dB, 13 cycles | ss_hot, ff_cold | calibrate-mid | met, but the search ends at code 8 at three corners (pending) |

The calibration bench prints, at every corner, the first two S21 steps of its own sweep, the held differences of the first two moves (probe less best, at the track-and-hold), the same differences from the null run (bank inputs held at the start code, two winning decisions replayed to the logic), the held difference over its rms noise, the drift of det over the last cycle of reset and the gate's settling error at the hold edges. The noise ratio is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. Run CI 2b841bb, function:

| Corner | best code | step1, step2 (dB) | held_move1, held_move2 (mV) | null_move1, null_move2 (mV) | noise ratio 1, 2 | settle_drift_mv | chain margin (mV) | gate_settle_uv | power_mw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0.0227, 0.0134 | 9.15, 7.28 | -0.51, 0.35 | 3.10, 2.38 | 0.16 | 238 | 14.2 | 11.06 |
| ss_hot | 4 | 0.0279, 0.0175 | 7.92, 9.46 | 0.11, -0.19 | 2.71, 3.05 | 0.38 | 113 | 28.5 | 9.43 |
| ss_cold | 5 | 0.0330, 0.0210 | 8.86, 6.40 | -0.65, -0.48 | 4.99, 3.57 | 0.43 | 116 | 19.3 | 6.04 |
| ff_cold | 7 | 0.0152, 0.0081 | 11.64, 7.56 | 2.26, 0.93 | 3.50, 2.14 | 0.04 | 348 | 20.9 | 13.79 |

The synthesised Pi has a computed loss of 1.98 dB (`make pi`), its first two steps from best - 3 are at least 0.013 and 0.007 dB with the MIMs at 0.85, 1.0 and 1.17 of nominal, and its S21 peak lies at codes 6, 5 and 5 there (pytest).

## Use

The main job is the whole-circuit calibration at the typical corner. It sweeps the 16 bank codes for S21, starts the logic three codes below the best one and runs the transistor circuit with the logic co-simulated in Icarus:

    make calibrate

The tests are pytest, the logic's self-checking testbench, the sign-off runs and the RF rows with the core's wire resistance:

    make test

One bench at one corner, while designing:

    make bench BENCH=sparam CORNER=ss_hot

`make pi` regenerates the Pi from the core and bank figures in the Makefile. `make layout` builds the GDS of the drawn blocks, `make extract` the core's merged capacitance extraction for the whole circuit, and `make rf-rc` runs sparam and noise at every corner with the core's wire resistance (it is part of `make test`).

Records too long for CI each run every corner side by side, with their logs in `build/signoff/`:

| Target | What it runs | Time |
|---|---|---|
| `make twotone` | two-tone intercept at tt | 3 minutes |
| `make calibrate-mid` | the whole calibration from code 8, the product's start, until `done` | about 10 minutes |
| `make powerup` | calibration from a 1 us supply ramp with reset released 5 us after it | about 25 minutes |
| `make crossings` | sparam, startup and comparator at the four crossings of the specification's ranges | about 10 minutes |

## Required tools

- `signoff`, the sign-off command of this machine. `make test` runs `signoff run` on `signoff/lna_core.toml`, `signoff/bank.toml`, `signoff/bias.toml` and `signoff/whetra.toml`, and the last line of each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.
- ngspice 45 with XSPICE, KLU and d_cosim (Icarus through `ivlng`), Icarus Verilog 13, GNU make.
- Magic and Netgen (the sign-off's DRC, extraction and LVS) and KLayout with its Python module (DRC and the layout pictures).
- Python 3.11 with numpy and pytest (`requirements.txt`).
- The SKY130 PDK under `$PDK_ROOT` (sky130A).

## Repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top level |
| `layout/` | one Magic Tcl script a drawn block |
| `rtl/` | calibration logic and its testbench |
| `bench/` | ngspice decks, one a figure group |
| `whetra/` | synthesis module, the calibration and well-junction bench scripts, the finger merge and the layout pictures |
| `signoff/` | sign-off configurations (whole circuit and each drawn block), locked limits and the pending list |
| `tests/` | pytest cases |
| `doc/` | design review and notes on design failures |

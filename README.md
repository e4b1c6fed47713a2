# Whetra

Whetra is a 1.8 GHz cascode LNA macro for a cellular-band receiver on SKY130. It gives at least 9 dB of gain from -40 to 125 C on a 1.62 to 1.98 V supply, and it re-centres its own input Pi-match at power-up. A 4-bit MIM bank on the antenna-side shunt of the Pi is stepped by hill-climbing logic, which compares the envelope of the LNA's resonant load at neighbouring codes through a detector, a two-capacitor track-and-hold and a comparator with offset storage.

The input Pi is sized by loss-aware synthesis. Each L-section is solved with the coil at Q = 5 and the MIM at Q = 30, in the direction in which it is driven, and the two series inductors are summed into one coil (`whetra/match.py`, after Kumar, Singh and Dutta, "Analytical design technique for real-to-real single- and dual-frequency impedance matching networks in lossy passive environment", IET Microwaves, Antennas & Propagation, 2018, Sections 3 and 4). The synthesis writes the Pi (its coil and the on-core capacitors) into `circuit/pi_match.spice` from the core's simulated Y11, so the generated file is the one source of the coil's value.

## Block diagram

```
 rf_in -- Cdc --+-- L_pi (coil) --+-- gate -- M1/M2 cascode -- drain --+-- L_d (coil) to board supply
                |                 |             |                      +-- Ctap1/Ctap2 -- rf_out (50 ohm)
         C_L + bank[3:0]         C_R  L_s (coil) to board ground       +-- detector (auto-zeroed gain)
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
| Supply decoupling | `circuit/decap.spice` | vdd vss |
| Envelope detector | `circuit/detector.spice` | drain det oos idet vdd vss |
| Track-and-hold | `circuit/track_hold.spice` | det hold_a hold_b track_a track_b vdd vss |
| Preamplifier | `circuit/preamp.spice` | hold_a hold_b out_p out_n oos ipre vdd vss |
| Latch | `circuit/latch.spice` | in_p in_n clk cmp vdd vss |
| Coil model | `circuit/coil.spice` | a b (l, q, f0) |
| Top level | `circuit/whetra.spice` | rf_in rf_out clk code0..3 track_a track_b oos cmp vdd vss load_return source_return |
| Calibration logic | `rtl/cal_fsm.sv` | clk rst_n cmp start_code[3:0], code[3:0] track_a track_b oos cal_code[3:0] done |

## Layout

The LNA core, the bank, the bias and the supply decoupling are drawn in Magic with the kit's device generators, one Tcl script a block (`layout/lna_core.tcl`, `layout/bank.tcl`, `layout/bias.tcl`, `layout/decap.tcl`). `make layout` writes their GDS into `build/gds`. The coils stay lumped models outside the core, and the detector, track-and-hold, preamplifier and latch are not drawn yet.

- LNA core. M1 is three rows of 96 fingers of 6 um, every finger contacted at both ends, in an isolated p-well tied to its source inside a deep n-well on vdd. M2 (60 fingers of 5.6 um) sits straight above it, so m1d is short. Each contact stripe of M1 and M2 carries metal 1 only on the half that its via to metal 2 uses, which keeps 30 fF from drain to m1d (66 fF with the generator's full-length metal 1 made the output unstable above 5 GHz). Substrate taps ring both devices, and the DC block and output tap MIMs sit next to their nodes, with a 150 ohm poly resistor in the tap's return to vss.
- Bank. Fifteen unit cells (a 154 fF MIM over a six-finger switch in its own p-well) in one row of 18 slots with a dummy at each end and one in the centre. The bits are spread as 3 2 3 1 3 2 3 0 D 3 2 3 1 3 2 3, and every unit reaches the node bus through the same wiring.
- Bias. The matched pair and the mirror outputs are interdigitated with dummies, the degeneration resistor is one piece with dummies, and the start-up branch sits 15 um away in its own guard rings.
- Decoupling. Eight rows, each an NMOS capacitor (5.6 pF) behind its own local-interconnect resistor (56 ohm), so the block puts 46 pF across the supply behind a 7 ohm leg.

![LNA core](doc/plots/lna_core_layout.png) ![Bank](doc/plots/bank_layout.png) ![Bias](doc/plots/bias_layout.png) ![Decoupling](doc/plots/decap_layout.png)

The pictures are made from the GDS by `make layout-plots` (`whetra/layout_plot.py`).

Each drawn block has its own sign-off configuration with one row on the block alone, at tt, ss_hot and ff_cold:

| Block | Configuration | Row | Parasitics |
|---|---|---|---|
| LNA core | `signoff/lna_core.toml` | input resistance 1/Re(Y11) at 1.8 GHz with the coils, 42 to 76 ohm | capacitance and wire resistance |
| Bank | `signoff/bank.toml` | smallest code step over the mean step, at least 0.9, also with the kit's well junction added | capacitance |
| Bias | `signoff/bias.toml` | LNA mirror current after a 1 us supply ramp, 97 to 140 uA | capacitance |
| Decoupling | `signoff/decap.toml` | peak impedance of the rail from 0.1 to 6 GHz with 1 nH and 0.1 ohm on each supply pin, at most 12 ohm | capacitance |

## Operation

The clock runs at 20 MHz. Reset (`rst_n` low) must stay asserted for at least 5 us after the supply has reached its final value, and must span at least one clock edge, so that the bias, the gate and the detector have settled and the code registers hold the start code before the search starts. The logic shows its reset state as soon as `rst_n` is low, without a clock edge. During reset the preamplifier stores its output offset, the detector's gain stages are auto-zeroed and both hold capacitors track the start code.

At the first rising edge after release, offset storage ends, capacitor A holds the start code and the code steps to the first probe. Every probe then follows the same pattern:

| Edge | Action |
|---|---|
| n | the code steps to the probe, and the capacitor that does not hold the best code starts tracking |
| n + 2 | that capacitor holds, after two cycles of tracking |
| n + 2, falling | the latch compares the two held levels |
| n + 3 | the decision is taken, and the next probe's code step comes with it |

A probe costs three cycles, so from three codes below the best code the first move comes at cycle 4 and the second at cycle 7. A losing probe reverses the search once, and two losing probes end it (`done`). The probe that follows a lost compare tracks for four cycles instead of two, because the detector's envelope pole (60 to 90 ns) still carries the losing probe's level, and from code 8 the reverse probe also crosses the bank's major carry. A turn at code 0 or 15 needs no compare and keeps two cycles. The search stops after nine compares, which a search from code 8 never needs, so that `done` comes by cycle 30 whatever the comparator decides.

| Signal | Direction | Meaning |
|---|---|---|
| rf_in | in | antenna, 50 ohm |
| rf_out | out | LNA output, 50 ohm |
| clk | in | 20 MHz calibration clock |
| rst_n | in | calibration restarts on its release |
| start_code[3:0] | in | first bank code, tied to 8 in the product |
| cal_code[3:0] | out | best code accepted so far |
| done | out | asserted when the search has ended, until the next reset |

## Pins and package

The coils are off-chip parts, and each returns on the board. The benches model the package as 1 nH and 0.1 ohm of bond wire on each supply pin, with the RF ports referred to the board's ground (`bench/package.sp`).

| Pin | Connects to | Returns |
|---|---|---|
| vdd | on-chip supply, decoupled to vss by the decoupling block and the core's bypass | board supply, through its bond wire |
| vss | on-chip ground: the Pi's shunt capacitors, the bank, the output tap's shunt arm, the bias and the detection chain | board ground, through its bond wire |
| src | M1's source | L_s (0.95 nH) to the board's ground (`source_return`), on its own pin |
| drain | the cascode's drain and the output tap | L_d (10.1 nH) to the board's supply (`load_return`) |
| pi_a, gate | the Pi's two ends | the Pi coil L_pi between them |
| rf_in, rf_out | the DC block and the output tap | 50 ohm ports on the board |

In the package the on-chip vss sits a bond wire above the board. It is the return of the cascode's gate (through the decoupling) and of every on-chip shunt, so the output tap's shunt arm returns through 150 ohm to keep the output damped from 2 to 5 GHz. The decoupling block holds the vdd pin's resonance near 0.6 GHz.

## Results

The whole circuit is simulated with the drawn blocks from their extraction: the LNA core, the bank, the bias and the decoupling with capacitance only and their parallel fingers merged (`make extract`). The Pi coil, the two off-core coils (lumped, Q = 5), the Pi's fixed MIMs and the detection chain are schematics, and the part of M1's well junction that extraction leaves out is added at the top level (226 fF). `make rf-rc` runs the RF rows, stability and the package bench again with the core's wire resistance (`bench/rf_rc.toml`). Every figure below comes from the CI script on a clean clone of commit 5f10bae with an empty HOME (run "CI 5f10bae", 20.9 minutes on 8 cores), except the records named in the Run column. Its verdicts were SIGNOFF PASS for `lna_core`, `bank`, `bias` and `decap`, and SIGNOFF OPEN for `whetra`, where the one failure (the antenna calibration's end code at ss_cold, two codes from the best code at one phase) is on `signoff/pending`. Every planted fault was caught: the start-up fault by the startup row, the bank's layout fault by LVS, the crossed detector coupling by the model's calibration row and the logic's swapped capacitor sense by the logic bench. The datasheet (`doc/datasheet.md`) gives every row at every corner and the gain spread before and after calibration. The records outside CI (runs "powerup", "calibrate-mid", "antenna" and "crossings" in the calibration records note) were run on the drawn blocks, each on the commit it names.

| Row | Limit | Worst figure | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| S11 at the best code | at most -8 dB | -28.7 dB | ss_cold | core C | CI 5f10bae, sparam | met |
| S11 at the best code | at most -8 dB | -28.6 dB | ss_hot | core RC | CI 5f10bae, rf-rc sparam | met |
| S21 at the best code | at least 9 dB | 11.53 dB | ss_hot | core C | CI 5f10bae, sparam | met |
| S21 at the best code | at least 9 dB | 11.45 dB | ss_hot | core RC | CI 5f10bae, rf-rc sparam | met |
| Noise figure, coils included | at most 7 dB | 4.91 dB | ss_hot | core C | CI 5f10bae, noise | met |
| Noise figure, coils included | at most 7 dB | 5.50 dB | ss_hot | core RC | CI 5f10bae, rf-rc noise | met |
| Input P1dB | at least -22 dBm | -19.1 dBm | ff_cold | core C | CI 5f10bae, compression | met |
| Supply power, calibration running (core's capacitance extraction, see below) | at most 16 mW | 11.94 mW | tt | core C | CI 5f10bae, function | met |
| Second move from best - 3, typical | at most 8 cycles | 7 | tt | core C | CI 5f10bae, function | met |
| Second move from best - 3, every corner | at most 8 cycles | 7 | every corner | core C | CI 5f10bae, function | met |
| Bias start-up, 1 us and 100 us ramps | at most 5 us | 0.582 us | ss_cold | core C | CI 5f10bae, startup | met |
| Decision-chain offset, 3 sigma of 30 samples | within 2 mV | -1.13 to +1.19 mV | tt | core C | CI 5f10bae, comparator | met |
| First S21 step from best - 3 (project row) | at least 0.010 dB | 0.0206 dB | ff_cold | core C | CI 5f10bae, sparam | met |
| Second S21 step from best - 3 (project row) | at least 0.006 dB | 0.0120 dB | ff_cold | core C | CI 5f10bae, sparam | met |
| First S21 step from best - 3 (project row) | at least 0.010 dB | 0.0233 dB | tt | core RC | CI 5f10bae, rf-rc sparam | met |
| Second S21 step from best - 3 (project row) | at least 0.006 dB | 0.0124 dB | tt | core RC | CI 5f10bae, rf-rc sparam | met |
| S21 peak at the best code, typical (project row) | 1.75 to 1.85 GHz | 1.82 GHz | tt | core C | CI 5f10bae, sparam | met |
| S21 peak at the best code, every corner (project row) | 1.70 to 1.90 GHz | 1.76 to 1.85 GHz | ss_hot, ff_cold | core C | CI 5f10bae, sparam | met |
| S21 peak at the best code, every corner (project row) | 1.70 to 1.90 GHz | 1.73 to 1.82 GHz | ss_hot, ff_cold | core RC | CI 5f10bae, rf-rc sparam | met |
| Rollett factor, 0.1 to 6 GHz, in the package (project row) | above 1 | 1.96 | ff_cold | core C | CI 5f10bae, package | met |
| Rollett factor, 0.1 to 6 GHz, in the package (project row) | above 1 | 2.18 | ff_cold | core RC | CI 5f10bae, rf-rc package | met |
| S21 at the best code in the package (project row) | at least 9 dB | 12.97 dB | ss_hot | core C | CI 5f10bae, package | met |
| S21 at the best code in the package (project row) | at least 9 dB | 12.70 dB | ss_hot | core RC | CI 5f10bae, rf-rc package | met |
| First move, held difference over its noise (project row, estimate from .noise) | at least 3 | 3.23 | ss_hot | core C | CI 5f10bae, function | met |
| Second move, held difference over its noise (project row, estimate from .noise) | at least 2 | 2.89 | ss_hot | core C | CI 5f10bae, function | met |
| Null-run difference over the held difference, first move (project row) | at most 0.25 | 0.102 | ff_cold | core C | CI 5f10bae, function | met |
| Null-run difference over the held difference, second move (project row) | at most 0.25 | 0.047 | ss_hot | core C | CI 5f10bae, function | met |
| Decision-chain Vds less Vdsat (project row) | at least 100 mV | 114 mV | ss_hot | core C | CI 5f10bae, function | met |
| Calibration within 32 cycles, S21 short of the best code, every start code, offset +/-2 mV | at most 0.5 dB | 0.038 dB | ss_hot | model | CI 5f10bae, model | met |
| Cycles from reset release until done, every start code | at most 32 | 30 | every corner | model | CI 5f10bae, model | met |
| Calibration from code 8, VSWR 2:1 antenna at eight phases, offset +/-2 mV, GT short of the best code (project row) | at most 0.5 dB | 0.053 dB | tt | model | CI 5f10bae, model | met |
| The same, end code's distance from the best code (project row) | at most 1 code | 2 codes | ss_cold (180 degrees, -2 mV) | model | CI 5f10bae, model | unmet, pending (0.007 dB given up) |
| Model GT against the transistors with the antenna, worst code and phase (project row) | at most 0.2 dB | 0.0001 dB | every corner | model | CI 5f10bae, model | met |
| Model S21 against the transistors, worst code | at most 1 dB | 0.077 dB | ff_cold | model | CI 5f10bae, model | met |
| Logic bench failures | 0 | 0 | | RTL and model | CI 5f10bae, logic | met |
| Outputs unknown after reset (Icarus) | 0 | 0 | | RTL | CI 5f10bae, logic | met |
| Violations after routing | 0 | 0 | | flow | CI 5f10bae, flow | met |
| Setup and hold slack, slow corner, 5% derate | at least 0 ns | 4.23 and 0.59 ns | ss_100C_1v60 | flow | CI 5f10bae, flow | met |
| Setup and hold slack, fast corner, 5% derate | at least 0 ns | 10.25 and 0.16 ns | ff_n40C_1v95 | flow | CI 5f10bae, flow | met |
| S11 (stretch) | at most -12 dB | -28.7 dB | ss_cold | core C | CI 5f10bae, sparam | met |
| IIP3 (stretch) | at least -10 dBm | -9.7 dBm at ff_cold, no figure at ss_hot | ss_hot | core C | CI 5f10bae, twotone | unmet, pending |
| Rollett factor, 0.1 to 6 GHz (stretch) | above 1 | 2.85 | ff_cold | core C | CI 5f10bae, stability | met |
| Rollett factor, 0.1 to 6 GHz (stretch, project copy) | above 1 | 3.02 | ff_cold | core RC | CI 5f10bae, rf-rc stability | met |
| Start-up at -40 and 125 C (stretch) | at most 5 us | 0.582 us | ss_hot temp=-40 | core C | CI 5f10bae, startup | met |
| Calibration from a supply ramp, reset 5 us after it | at most 8 cycles | 7 | every corner | core C | powerup (8c32f99) | met |
| Calibration from code 8, S21 given up and cycles | 0.5 dB, 32 cycles | 0.0008 dB, 24 cycles | ss_hot | core C | calibrate-mid (609b81b) | met, end code within one code of the best at every corner |
| Calibration from code 8, VSWR 2:1 antenna at 225 and 270 degrees | 0.5 dB, 32 cycles | 0 dB, 30 cycles | tt, ss_hot | core C | antenna (00ddd6e) | met, end code equal to the best code |
| Calibration budgets at the four crossings (project rows) | as above | noise ratios 1.39, 1.31 and chain margin 74 mV; second move ratio 1.54 and chain margin 62 mV | x_ss_passives_low; x_ff_hot | core C | crossings (8c32f99) | unmet, pending |

"Core C" is the core's capacitance extraction (with the drawn bank, bias and decoupling), "core RC" the same with the core's wire resistance. The supply power is given for core C only. With the core's wire resistance the LNA current is higher, because the LNA's mirror diode returns through the core's vss wiring while M1's source returns on its own pin, so the drawn core draws more than 11.94 mW; no run gives that figure. The package rows put 1 nH and 0.1 ohm on each supply pin (README, Pins and package). The best code is 3 to 5 with the core's resistance and 4 to 6 without, and 1 to 6 in the package. The drawn blocks' own rows, each on its extracted netlist alone (run CI 5f10bae):

| Block | Row | Limit | tt | ss_hot | ff_cold | Area |
|---|---|---|---|---|---|---|
| LNA core (RC) | input resistance at 1.8 GHz | 42 to 76 ohm | 67.7 | 70.9 | 64.5 | 33,426 um^2 |
| Bank | smallest code step over the mean | at least 0.9 | 0.991 | 0.971 | 0.990 | 10,578 um^2 |
| Bank, kit well junction added | smallest code step over the mean | at least 0.9 | 0.991 | 0.992 | 0.990 | |
| Bias | LNA mirror current | 97 to 140 uA | 99.4 | 104.6 | 103.3 | 3,327 um^2 |
| Decoupling | rail's peak impedance, 0.1 to 6 GHz, 1 nH and 0.1 ohm on each pin | at most 12 ohm | 9.24 | 9.38 | 10.26 | 11,058 um^2 |

The calibration bench prints, at every corner, the first two S21 steps of its own sweep, the held differences of the first two moves (probe less best, at the track-and-hold), the same differences from the null run (bank inputs held at the start code, two winning decisions replayed to the logic), the held difference over its rms noise, the drift of det over the last cycle of reset and the gate's settling error at the hold edges. The noise ratio is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. It weighs the noise by the two samples' spacing: 100 ns for the first move, whose reference is held at the first edge after release, and 150 ns for the second. Run CI 5f10bae, function:

| Corner | best code | step1, step2 (dB) | held_move1, held_move2 (mV) | null_move1, null_move2 (mV) | noise ratio 1, 2 | settle_drift_mv | chain margin (mV) | gate_settle_uv | power_mw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.0323, 0.0210 | 19.49, 18.25 | -0.43, -0.15 | 6.96, 5.46 | 0.20 | 238 | 13.5 | 11.94 |
| ss_hot | 4 | 0.0284, 0.0142 | 8.35, 9.11 | -0.37, -0.42 | 3.23, 2.89 | 0.43 | 114 | 17.6 | 8.86 |
| ss_cold | 4 | 0.0410, 0.0270 | 14.62, 16.04 | -0.16, 0.25 | 9.18, 8.19 | 0.49 | 117 | 16.5 | 5.93 |
| ff_cold | 6 | 0.0206, 0.0120 | 24.75, 14.44 | 2.53, 0.37 | 7.00, 3.81 | 0.06 | 347 | 8.4 | 21.50 |

The synthesised Pi has a computed loss of 1.995 dB (`make pi`), its first two steps from best - 3 are at least 0.0153 and 0.0083 dB with the MIMs at 0.85, 1.0 and 1.17 of nominal, and its S21 peak lies at code 4 or 5 (pytest).

### Against run CI f008eb1

The core's contact-stripe metal, the decoupling block, the damped output tap, L_d at 10.1 nH and L_s at 0.95 nH (with the Pi synthesised again for 67.5 ohm) moved the figures at 1.8 GHz as follows (core C):

| Corner | S21 (dB), f008eb1 | S21 (dB), 5f10bae | NF (dB), f008eb1 | NF (dB), 5f10bae | S21 peak (GHz), f008eb1 | S21 peak (GHz), 5f10bae |
|---|---|---|---|---|---|---|
| tt | 12.90 | 12.61 | 3.30 | 3.20 | 1.70 | 1.82 |
| ss_hot | 11.53 | 11.53 | 5.10 | 4.91 | 1.65 | 1.76 |
| ss_cold | 11.68 | 11.57 | 3.37 | 3.22 | 1.65 | 1.77 |
| ff_cold | 13.57 | 13.18 | 2.04 | 2.06 | 1.75 | 1.85 |

The peaks of run f008eb1 were read from its frequency plot at 50 MHz steps. S21 at 1.8 GHz fell by up to 0.4 dB although the band is now centred, because the input resistance rose from 64 to 67.5 ohm with the tank resonant at 1.8 GHz and the Pi was synthesised again for it. The noise figure improved by up to 0.19 dB (ss_hot).

### CI run time

Run CI 5f10bae took 20.9 minutes on this machine's 8 cores. The sign-off of the whole circuit took 15.6 minutes for its rows and 4.5 minutes for its faults, and the drawn blocks and the RF rows with wire resistance (at most 78 s a run) ran beside it. The longest single run of each bench in that run:

| Bench | Longest run | Where | Time-out | Within a third |
|---|---|---|---|---|
| model | 182 s | ff_cold | 20 min | yes (400 s) |
| twotone | 173 s | tt | 30 min | yes |
| function | 158 s | ff_cold | 20 min | yes (400 s) |
| comparator | 130 s | tt, sample 14 | 30 min | yes |
| compression | 113 s | tt | 30 min | yes |
| flow | 103 s | | 30 min | yes |
| logic | 29 s | | 30 min | yes |
| sparam | 15 s | ff_cold | 30 min | yes |
| noise | 12 s | tt | 30 min | yes |
| startup | 10 s | tt | 30 min | yes |
| stability | 8 s | ff_cold | 30 min | yes |
| package | 5 s | ss_hot | 30 min | yes |

Each time runs from the creation of the run's folder to its last file. The planted fault with the crossed detector coupling runs the model bench at every corner and took 267 s. Run CI 985917c had taken 41.7 minutes, with the calibration transient at 610 s, because the whole circuit evaluated every finger of the bank, the bias and the decoupling block (failure note on whole-circuit run time). Their merged extractions cut every whole-circuit bench by a factor of two to three (run CI cedbccf, 20.7 minutes) and moved no row's worst figure by more than its last printed digit, except the calibration bench's held and null-run differences. The model bench's antenna runs and the new logic added about 30 s to its longest run.


## Behavioural model

`model/whetra.va` is a Verilog-A model of the LNA and its calibration chain, compiled by OpenVAF and used in ngspice. It is continuous in time (no event functions), and it has two modules:

- `whetra_code` holds one row of a per-code table, the S21 and S11 (magnitude and phase), noise figure and tank amplitude per volt of EMF of its bank code at -40, 27 and 125 C. Sixteen instances share the output nodes, and the row whose code is on the bank inputs drives them. Each figure follows the parabola through its three temperatures.
- The antenna's reflection G_s is a parameter of the model (`antenna_magnitude`, `antenna_phase`). The model gives the transducer gain GT = |S21|^2 (1 - |G_s|^2) / |1 - S11 G_s|^2, which is exact with a 50 ohm load whatever S12 is, and scales the tank amplitude by sqrt(1 - |G_s|^2) / |1 - S11 G_s| against a 50 ohm source of the same available power.
- `whetra_decision` turns the tank amplitude into det. The auto-zero stores the amplitude while `oos` is high, det then follows the measured law `s tanh(g x / s)` of the amplitude change x (its own swing s toward each rail) through the envelope pole, and each hold capacitor follows det while its track input is high. The comparator decides on the held difference plus the residual offset and a decision-noise input.

The model bench (`python3 -m whetra.model`, bench `model` in `signoff/whetra.toml`) builds the model's parameters at the corner that it runs at. Nothing is kept between runs.

1. The whole circuit's code sweep at 1.8 GHz (`bench/model_sweep.sp`) at -40, 27 and 125 C, at the corner's process and supply, gives the table. S21 and S11 come from an AC run with 1 V of EMF behind 50 ohm, the noise figure from `.noise` with the source at 290 K.
2. The detector with the bias and the track-and-hold as its load (`bench/model_detector.sp`) is auto-zeroed on the tank amplitude of code 8 and then stepped to 1.02, 0.98, 1.05 and 0.95 of it. The slope comes from the small steps, each swing from the large step on its side, and the envelope pole from the 63% point of one step.
3. The decision chain's `.noise` deck gives the rms noise of a held difference, as the calibration bench estimates it.
4. The model runs alone over the 16 codes at the corner's temperature and at -6.5 and 76 C, midway between the table's temperatures, and `s21_error_db` is its largest S21 difference from the transistor sweeps. At a table temperature the model returns its own table, so the midway points carry the figure.
5. The logic (`build/rtl/cal_fsm.vvp`) runs in d_cosim against the model from reset, from every start code, with the comparator offset at +2 and -2 mV (the locked bound on the three-sigma offset). A Gaussian term of the estimated rms noise, one draw a cycle, is added at the decision. Its seed is fixed in the bench (20, combined with the start code and the offset sign), so every run draws the same record. `cal_error_db` is the S21 that the end code gives up against the best code of the transistor sweep, and `cal_cycles` the cycle after reset release at which `done` rises, each the worst of every start and both signs. The bench also counts the decisions that the noise turned round.
6. From code 8 the same calibration runs at -40 and 125 C as well, and `gain_before*_db` and `gain_after*_db` give S21 at code 8 and at the end code for the datasheet's gain spread.
7. With a VSWR 2:1 antenna at eight phases (0 to 315 degrees) the whole circuit runs an AC sweep over the 16 codes on transistors (`bench/model_antenna.sp`, the antenna as a resistor with a series coil or capacitor), and `antenna_model_error_db` is the model's largest GT difference from it. From code 8 the calibration then runs against the model with the antenna at each phase and both offset signs. `antenna_cal_error_db` is the GT that the end code gives up against the best code of that phase, `antenna_code_distance` the end code's largest distance from it, and `antenna_recovered_min_db` and `antenna_recovered_max_db` the GT gained against code 8. `python3 -m whetra.model --coil-factor 0.9` runs the same with the Pi coil scaled (`make datasheet-antenna`).

## Logic bench and flow

The logic bench (`python3 -m whetra.logic`, bench `logic`, no corners) first runs the RTL testbench `rtl/tb_cal_fsm.sv` in Icarus. Its power-up case starts with `rst_n` low and no edge on it, and every case counts the outputs that are unknown after reset (`unknown_outputs`). The logic then runs in d_cosim against the model on made-up tables: a peak at codes 0, 3, 8, 12 and 15 from every start within eight codes of it, a table rising to 15 and one falling to 0, a detector driven into clipping, and offsets of 2 and 50 mV of either sign. Every cycle's code, cal_code, done and tracking outputs must match a reference search written from the Operation section above. A compare within 0.2 mV of the threshold may go either way, and the reference then allows both. `failures` counts the failed co-simulated cases and the RTL testbench's failed cases.

`flow/flow.py` takes `rtl/cal_fsm.sv` through the stock OpenROAD flow for sky130hd (`$FLOW_HOME`, `/opt/orfs/flow` when unset) at 20 MHz into the run folder, and prints the violations left after routing (router DRC, antenna, slew and capacitance, unrouted nets and placement) and the worst setup and hold slack at the slow and fast corners. `make flow` runs it into `build/flow`, and the `flow` bench runs it in CI.

We time the calibration logic at two of the kit's Liberty corners, ss_100C_1v60 for setup and ff_n40C_1v95 for hold, because the sky130hd Liberty stops there. The specification's 125 C and its supply range of 1.62 to 1.98 V lie outside both, so every check also carries a 5% derate on cells and nets (0.95 early, 1.05 late). The flow repairs both corners in one run, and each corner is then timed alone on the final parasitics.

## Use

The main job is the whole-circuit calibration at the typical corner. It sweeps the 16 bank codes for S21, starts the logic three codes below the best one (at code 0 where the best code is 2) and runs the transistor circuit with the logic co-simulated in Icarus:

    make calibrate

The tests are pytest, the logic's self-checking testbench, the sign-off runs and the RF rows with the core's wire resistance:

    make test

One bench at one corner, while designing:

    make bench BENCH=sparam CORNER=ss_hot

`make flow` takes the logic through the OpenROAD flow into `build/flow`. `make pi` regenerates the Pi from the core and bank figures in the Makefile. `make layout` builds the GDS of the drawn blocks, `make extract` the drawn blocks' merged capacitance extractions for the whole circuit, and `make rf-rc` runs sparam, noise, stability and the package bench at every corner with the core's wire resistance (`make test` runs the same one corner at a time beside the sign-off).

Records too long for CI each run every corner side by side, with their logs in `build/signoff/`:

| Target | What it runs | Time |
|---|---|---|
| `make twotone` | two-tone intercept at tt | 6 minutes |
| `make calibrate-mid` | the whole calibration from code 8, the product's start, until `done` | about 10 minutes |
| `make powerup` | calibration from a 1 us supply ramp with reset released 5 us after it | about 25 minutes |
| `make crossings` | sparam, startup, comparator and the whole calibration from three codes below the best code at the four crossings of the specification's ranges | about 15 minutes |
| `make antenna` | the whole calibration from code 8 with a VSWR 2:1 antenna at 225 and 270 degrees, at tt and ss_hot | about 15 minutes |
| `make datasheet-antenna` | the model bench with the Pi coil at 0.9 and 1.1 of nominal at every corner | about 10 minutes |
| `make datasheet-plots` | the frequency sweep at the best code at every corner, then the datasheet's plots from the sign-off run in `build/signoff/whetra` | 1 minute after a sign-off run |

## Required tools

- `signoff`, the sign-off command of this machine. `make test` runs `signoff run` on `signoff/lna_core.toml`, `signoff/bank.toml`, `signoff/bias.toml`, `signoff/decap.toml` and `signoff/whetra.toml`, and the last line of each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.
- ngspice 45 with XSPICE, KLU, OSDI and d_cosim (Icarus through `ivlng`), Icarus Verilog 13, GNU make.
- OpenVAF, which compiles the Verilog-A model.
- OpenROAD-flow-scripts in `$FLOW_HOME` with the sky130hd platform, and the OpenROAD and Yosys that it calls.
- Magic and Netgen (the sign-off's DRC, extraction and LVS) and KLayout with its Python module (DRC and the layout pictures).
- Python 3.11 with numpy, pytest and matplotlib (`requirements.txt`).
- The SKY130 PDK under `$PDK_ROOT` (sky130A).

## Repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top level |
| `layout/` | one Magic Tcl script a drawn block |
| `rtl/` | calibration logic and its testbench |
| `model/` | Verilog-A model |
| `flow/` | the logic's OpenROAD flow script, its settings and constraints |
| `bench/` | ngspice decks, one a figure group |
| `whetra/` | synthesis module, the calibration, model, logic and well-junction bench scripts, the finger merge and the datasheet and layout pictures |
| `signoff/` | sign-off configurations (whole circuit and each drawn block), locked limits and the pending list |
| `tests/` | pytest cases |
| `doc/` | datasheet, design review, calibration records and notes on design failures |

# Whetra datasheet

Whetra is a 1.8 GHz low-noise amplifier macro for a cellular-band receiver, on SKY130. It is a cascode common-source stage with inductive degeneration and a resonant load tapped into a 50 ohm output, behind an input Pi-match whose antenna-side shunt is a 4-bit MIM bank. At power-up the macro re-centres its own match. A -30 dBm calibration tone is applied at the antenna, an envelope detector reads the resonant load, and hill-climbing logic steps the bank toward the code of highest held detector level.

The Pi is sized by loss-aware synthesis, in which every reactance is solved with the finite Q of its part (coils at Q = 5, MIM capacitors at Q = 30) in the direction in which it is driven. The coils are lumped and lie outside the macro.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | in | antenna, 50 ohm, DC-blocked on the macro |
| rf_out | out | LNA output, 50 ohm |
| clk | in | 20 MHz calibration clock |
| rst_n | in | active-low reset, calibration starts at its release |
| start_code[3:0] | in | first bank code, tied to 8 in the product |
| cal_code[3:0] | out | best bank code accepted so far |
| done | out | asserted when the search has ended, until the next reset |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | returns the Pi's shunt capacitors, the bank, the output tap and the on-chip decoupling |
| L_pi, L_s, L_d | external | Pi coil 4.87 nH (from the synthesis) between pi_a and gate, source coil 0.95 nH from src to the board's ground on a pin of its own, drain coil 10.1 nH from drain to the board's supply, each Q = 5 at 1.8 GHz |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Operating frequency | | 1.8 | | GHz |
| Calibration tone at rf_in, during calibration | | -30 | | dBm |
| Calibration clock | | 20 | | MHz |
| Reset after the supply has settled | 5 | | | us |

## Electrical characteristics

Every figure below comes from run "CI 5f10bae", the CI script on a clean clone of commit 5f10bae, unless a section names another run. The whole circuit is simulated with the drawn LNA core, bank, bias and decoupling from their extraction (capacitance only, parallel fingers merged), and with the Pi's fixed capacitors, the lumped coils and the detection chain as schematics. This is "extracted" below. The rows marked "extracted, RC" are the same benches with the core's wire resistance as well (`make rf-rc`, part of CI). The rows marked "model" come from the behavioural model, whose parameters the model bench takes from transistor runs at the same corner. The noise figure and the decision noise are estimates from `.noise`.

Corners: tt (1.80 V, 27 C), ss_hot (ss, resistors and capacitors high, 1.62 V, 125 C), ss_cold (the same at -40 C) and ff_cold (ff, resistors and capacitors low, 1.98 V, -40 C).

| Parameter | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Best code (highest S21 of the 16) | | 4 | 4 | 4 | 6 | extracted |
| S11 at the best code (dB) | at most -8 | -35.8 | -30.3 | -28.7 | -29.2 | extracted |
| S11 at the best code (dB) | at most -8 | -32.9 | -28.6 | -28.6 | -35.6 | extracted, RC |
| S21 at the best code (dB) | at least 9 | 12.61 | 11.53 | 11.57 | 13.18 | extracted |
| S21 at the best code (dB) | at least 9 | 12.46 | 11.45 | 11.49 | 12.81 | extracted, RC |
| S21 peak at the best code (GHz) | 1.70 to 1.90, 1.75 to 1.85 at tt | 1.82 | 1.76 | 1.77 | 1.85 | extracted |
| S21 peak at the best code (GHz) | 1.70 to 1.90 | 1.785 | 1.73 | 1.745 | 1.82 | extracted, RC |
| Noise figure, coils included (dB) | at most 7 | 3.20 | 4.91 | 3.22 | 2.06 | extracted |
| Noise figure, coils included (dB) | at most 7 | 3.83 | 5.50 | 3.77 | 2.64 | extracted, RC |
| Input P1dB (dBm) | at least -22 | -16.7 | -14.9 | -13.4 | -19.1 | extracted |
| Supply power, calibration running, core's capacitance extraction (mW) | at most 16 at tt | 11.94 | | | | extracted |
| Second move from three codes below the best (cycle) | at most 8 | 7 | 7 | 7 | 7 | extracted |
| Bias start-up, 1 us and 100 us ramps (us) | at most 5 | 0.142 | 0.259 | 0.582 | -0.015 | extracted |
| Decision-chain offset, 3 sigma of 30 samples (mV) | within 2 | -1.13 to +1.19 | | | | extracted |
| Calibration error from every start code, offset +/-2 mV (dB) | at most 0.5 | 0.012 | 0.038 | 0.014 | 0.005 | model |
| Cycles from reset release to done, worst start code (cycles) | at most 32 | 30 | 30 | 30 | 30 | model |
| Model S21 against the transistors, worst code (dB) | at most 1 | 0.006 | 0.004 | 0.004 | 0.077 | model |
| S11 (stretch, dB) | at most -12 | -35.8 | -30.3 | -28.7 | -29.2 | extracted |
| IIP3 (stretch, dBm) | at least -10 | -2.4 | no figure | 3.7 | -9.7 | extracted |
| Least Rollett factor, 0.1 to 6 GHz (stretch) | above 1 | 4.90 | 8.20 | 8.39 | 2.85 | extracted |
| Least Rollett factor, 0.1 to 6 GHz | above 1 | 4.69 | 7.20 | 7.43 | 3.02 | extracted, RC |
| Start-up at -40 and 125 C (stretch, us) | at most 5 | 0.230, 0.021 | 0.582, 0.259 | 0.582, 0.259 | -0.015, -0.139 | extracted |

The supply power is that of the core's capacitance extraction. With the core's wire resistance the LNA current is higher, because the LNA's mirror diode returns through the core's vss wiring while M1's source returns on its own pin, so the drawn core draws more than this figure. No run gives the supply power with the core's wire resistance.

A negative start-up time means that the bias reached a quarter of its typical current before the supply reached 95% of its final value, which happens on the 100 us ramp. The IIP3 bench gives no intercept at ss_hot, where the third-order products do not rise at 3 dB per dB over its tone levels, so that stretch row is open.

## In the package

With 1 nH and 0.1 ohm of bond wire on each supply pin, L_s returned to the board's ground and L_d to the board's supply, and both RF ports referred to the board's ground (`bench/package.sp`):

| Parameter | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Best code | | 4 | 2 | 3 | 6 | extracted |
| Best code | | 3 | 1 | 2 | 5 | extracted, RC |
| S21 at the best code (dB) | at least 9 | 14.40 | 12.97 | 13.05 | 15.20 | extracted |
| S21 at the best code (dB) | at least 9 | 13.97 | 12.70 | 12.76 | 14.50 | extracted, RC |
| Least Rollett factor, 0.1 to 6 GHz | above 1 | 2.51 | 2.58 | 2.41 | 1.96 | extracted |
| Least Rollett factor, 0.1 to 6 GHz | above 1 | 2.60 | 2.96 | 2.91 | 2.18 | extracted, RC |

In the package S21 is 1.3 to 2.0 dB higher and the best code up to two codes lower than on an ideal supply, because the vss bond wire is shared by the input shunts, the output tap and the cascode's gate. The calibration finds the best code in the package as it does on the bench. The on-chip decoupling block holds the supply rail's peak impedance to 9.2 to 10.3 ohm between 0.1 and 6 GHz (its own configuration).

The logic's own rows, from the same run:

| Parameter | Limit | Figure |
|---|---|---|
| Logic bench failures (77 co-simulated cases and the RTL testbench) | 0 | 0 |
| Outputs unknown after reset in Icarus | 0 | 0 |
| Violations after routing | 0 | 0 |
| Worst setup slack at ss_100C_1v60, 5% derate (ns) | at least 0 | 4.23 |
| Worst hold slack at ss_100C_1v60, 5% derate (ns) | at least 0 | 0.59 |
| Worst setup slack at ff_n40C_1v95, 5% derate (ns) | at least 0 | 10.25 |
| Worst hold slack at ff_n40C_1v95, 5% derate (ns) | at least 0 | 0.16 |

The sky130hd Liberty stops at 100 C and 1.60 V (slow) and at -40 C and 1.95 V (fast), so the logic's timing at 125 C and at 1.62 and 1.98 V is covered by the 5% derate, not by a library of that corner.

S21 at the best code peaks at 1.82 GHz at tt and between 1.76 and 1.85 GHz over the corners (sparam bench, 5 MHz steps), and 35 MHz lower with the core's wire resistance.

## Calibration

The logic runs from the 20 MHz clock. Reset (`rst_n` low) must stay asserted for at least 5 us after the supply has settled and must span at least one rising clock edge. During reset the preamplifier stores its output offset, the detector's gain stages are auto-zeroed and both hold capacitors track the start code. The search starts at the first rising edge after release.

| Edge after a code step | Action |
|---|---|
| n | the code steps to the probe, and the capacitor that does not hold the best code starts tracking |
| n + 2 | that capacitor holds, after two cycles of tracking |
| n + 2, falling | the latch compares the two held levels |
| n + 3 | the decision is taken, and the next probe's code step comes with it |

The search probes upward first. A losing probe reverses it once, a second losing probe ends it, and a probe past code 0 or 15 counts as a loss without a compare. The probe that follows a lost compare tracks for four cycles instead of two. The search stops after nine compares, so `done` rises by cycle 30 after release whatever the comparator decides. The -30 dBm tone must be present from the start of reset until `done`.

The search ends within 30 cycles after release from any start code. The nine-compare limit binds on the starts from 14 and 15, far above the best code, which then end two codes short (0.012 dB at tt). From code 8, the product's start, it ends within 24 cycles at every corner (model), and on transistors within one code of the best code (calibration records note). At 20 MHz the whole calibration takes at most 1.5 us after reset release.

### Decision noise

The held difference of two probes carries the LNA's own envelope noise and the decision chain's noise. The model bench estimates its rms value from `.noise` at every corner and adds a seeded Gaussian term of that size at every decision of its calibration records. The table counts the decisions whose outcome the noise turned round, over all 32 records of the corner (every start code, offset +2 and -2 mV).

| Corner | rms noise of a held difference (mV) | Detector slope (mV per mV of tank amplitude) | Decisions turned by noise | Worst calibration error (dB) |
|---|---|---|---|---|
| tt | 3.27 | 38.9 | 6 of 199 | 0.012 |
| ss_hot | 2.99 | 27.6 | 14 of 210 | 0.038 |
| ss_cold | 1.89 | 30.8 | 3 of 201 | 0.014 |
| ff_cold | 3.67 | 45.6 | 14 of 200 | 0.005 |

A turned decision costs a move near the best code, where neighbouring codes differ by less than 0.01 dB of S21, so the records still end within 0.04 dB of the best code's S21.

## Gain spread before and after calibration

S21 at 1.8 GHz at the start code 8 (before) and at the end code of the calibration from code 8 (after, the lower of the two offset signs). Each corner's process and supply is run at the corner's own temperature and at both ends of the range, so ss_hot and ss_cold give the same two points. Transistor S21 at the end code of a model calibration, run "CI 5f10bae", model bench.

| Process and supply | Temperature (C) | Before (dB) | After (dB) |
|---|---|---|---|
| tt, 1.80 V | -40 | 12.81 | 12.87 |
| tt, 1.80 V | 27 | 12.54 | 12.61 |
| tt, 1.80 V | 125 | 12.11 | 12.18 |
| ss, 1.62 V | -40 | 11.49 | 11.57 |
| ss, 1.62 V | 125 | 11.40 | 11.53 |
| ff, 1.98 V | -40 | 13.16 | 13.18 |
| ff, 1.98 V | 125 | 12.06 | 12.08 |

Over these points S21 spans 11.40 to 13.16 dB before calibration (1.76 dB) and 11.53 to 13.18 dB after it (1.65 dB). Calibration raises S21 by 0.02 to 0.13 dB at every point. The spread itself is set by the constant-gm bias and the process, not by the match, so calibration narrows it by only 0.11 dB. With a 50 ohm antenna the Q = 5 Pi is broadband and the best code gives up little against code 8. Its value lies against a mismatched antenna (next section).

## Mismatched antenna

With a 50 ohm antenna the Q = 5 Pi is broadband, and calibration gains at most 0.13 dB over code 8. A mismatched antenna moves the best code across the whole bank, and there calibration recovers most of the gain that code 8 gives up. The tables give the transducer gain GT (power into the 50 ohm load over the power available from the antenna, in dB) with a VSWR 2:1 antenna at eight reflection phases, at code 8 and after the calibration from code 8, as "code 8 to calibrated". The calibrated figure is the lower of the two offset signs (+2 and -2 mV). In brackets are the best code of that phase and the end codes at +2 and -2 mV. The model takes the complex S11 and S21 of every code from the transistor sweep, and its GT agrees with an AC sweep of the whole circuit against the antenna's impedance within 0.0001 dB at every code, phase and corner.

From the model bench of run "CI 5f10bae":

| Phase (deg) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 12.01 to 12.08 (5; 4/5) | 10.77 to 10.91 (4; 4/3) | 10.88 to 10.98 (5; 4/5) | 12.72 to 12.74 (6; 7/6) |
| 45 | 12.28 to 12.29 (9; 9/9) | 11.09 to 11.09 (8; 8/7) | 11.18 to 11.18 (9; 8/9) | 12.89 to 12.97 (11; 11/11) |
| 90 | 12.40 to 12.58 (14; 13/13) | 11.30 to 11.40 (12; 12/11) | 11.36 to 11.49 (12; 12/11) | 12.91 to 13.22 (15; 14/14) |
| 135 | 12.30 to 12.44 (14; 14/14) | 11.26 to 11.33 (12; 12/11) | 11.31 to 11.42 (13; 12/13) | 12.78 to 12.98 (15; 15/14) |
| 180 | 12.04 to 12.13 (2; 2/1) | 10.99 to 11.12 (1; 2/1) | 11.06 to 11.14 (3; 2/1) | 12.57 to 12.62 (3; 2/2) |
| 225 | 11.79 to 12.40 (0; 0/0) | 10.67 to 11.40 (0; 0/0) | 10.77 to 11.44 (0; 0/0) | 12.42 to 12.91 (0; 0/0) |
| 270 | 11.68 to 12.38 (0; 0/1) | 10.49 to 11.39 (0; 0/0) | 10.61 to 11.38 (0; 0/1) | 12.40 to 12.95 (0; 0/1) |
| 315 | 11.77 to 12.20 (1; 0/1) | 10.53 to 11.10 (1; 0/1) | 10.65 to 11.12 (1; 2/1) | 12.52 to 12.79 (2; 2/1) |

Over the eight phases calibration recovers up to 0.76 dB at tt, 0.90 dB at ss_hot, 0.82 dB at ss_cold and 0.59 dB at ff_cold against code 8, and gives up at most 0.053 dB against the best code. At ss_cold with the antenna at 180 degrees and -2 mV of offset the search ends at code 1, two codes from the best code 3, where codes 1 to 4 lie within 0.007 dB (on the pending list).

The same with the Pi coil at 0.9 of nominal (model bench with `--coil-factor`, run "datasheet-antenna", `make datasheet-antenna`, commit f0a8a8e):

| Phase (deg) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 11.90 to 11.98 (5; 4/5) | 10.66 to 10.80 (4; 4/3) | 10.76 to 10.85 (5; 4/5) | 12.63 to 12.64 (6; 7/6) |
| 45 | 12.22 to 12.22 (9; 8/9) | 11.02 to 11.02 (8; 8/7) | 11.10 to 11.10 (8; 8/8) | 12.86 to 12.92 (11; 11/11) |
| 90 | 12.53 to 12.67 (13; 13/13) | 11.41 to 11.47 (11; 12/10) | 11.47 to 11.57 (12; 12/11) | 13.07 to 13.32 (15; 14/14) |
| 135 | 12.63 to 12.73 (14; 14/13) | 11.58 to 11.63 (12; 12/11) | 11.64 to 11.72 (13; 12/13) | 13.12 to 13.29 (15; 15/14) |
| 180 | 12.44 to 12.52 (2; 2/1) | 11.40 to 11.52 (1; 2/1) | 11.47 to 11.56 (2; 2/1) | 12.98 to 13.02 (3; 2/2) |
| 225 | 12.10 to 12.64 (0; 0/0) | 11.00 to 11.64 (0; 0/0) | 11.11 to 11.68 (0; 0/0) | 12.74 to 13.17 (0; 0/0) |
| 270 | 11.82 to 12.47 (0; 0/0) | 10.65 to 11.41 (0; 0/0) | 10.76 to 11.40 (0; 0/1) | 12.54 to 13.01 (0; 0/1) |
| 315 | 11.74 to 12.12 (1; 0/1) | 10.51 to 11.00 (0; 0/0) | 10.63 to 11.01 (1; 2/1) | 12.50 to 12.73 (2; 2/1) |

And with the Pi coil at 1.1 of nominal (same run):

| Phase (deg) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 12.02 to 12.13 (5; 4/5) | 10.77 to 10.97 (4; 4/3) | 10.89 to 11.04 (5; 4/5) | 12.73 to 12.77 (6; 6/6) |
| 45 | 12.27 to 12.28 (9; 9/9) | 11.09 to 11.09 (8; 8/7) | 11.18 to 11.18 (8; 8/8) | 12.87 to 12.95 (11; 11/11) |
| 90 | 12.23 to 12.44 (13; 13/13) | 11.15 to 11.25 (11; 12/11) | 11.21 to 11.35 (12; 12/11) | 12.72 to 13.06 (15; 14/14) |
| 135 | 11.94 to 12.09 (14; 14/14) | 10.89 to 10.96 (12; 12/11) | 10.94 to 11.06 (13; 12/13) | 12.41 to 12.63 (15; 15/14) |
| 180 | 11.59 to 11.69 (2; 2/1) | 10.51 to 10.66 (1; 2/1) | 10.57 to 10.68 (2; 2/1) | 12.12 to 12.17 (3; 2/2) |
| 225 | 11.38 to 12.08 (0; 0/0) | 10.23 to 11.07 (0; 0/0) | 10.31 to 11.04 (0; 0/1) | 12.01 to 12.53 (0; 0/1) |
| 270 | 11.40 to 12.25 (0; 0/1) | 10.18 to 11.28 (0; 0/0) | 10.30 to 11.16 (0; 2/1) | 12.13 to 12.73 (0; 2/1) |
| 315 | 11.66 to 12.21 (1; 0/1) | 10.40 to 11.13 (0; 0/1) | 10.53 to 11.15 (1; 2/1) | 12.42 to 12.79 (1; 2/1) |

Over both coil values the calibration gives up at most 0.15 dB against the best code (coil 1.1, ss_cold), and recovers up to 1.09 dB against code 8 (coil 1.1, ss_hot). With the coil at 1.1 and the antenna at 270 degrees the search with +2 mV of offset ends at code 2 at ss_cold and ff_cold, two codes from the best code, after losing the probe to code 1, which is 0.09 dB and 0.07 dB better. GT there lies 0.7 to 1.0 dB above that of code 8, on which the detector was auto-zeroed. Why that probe lost has not been analysed.

At 225 and 270 degrees the best total shunt capacitance at the bank's node lies below what the bank can reach with every unit off (0.82 pF), because the antenna itself adds shunt capacitance, so the best code is 0 and some gain is left. The synthesis gives that loss against the best shunt capacitance that any bank could give (`python3 -m whetra.match bank-floor --netlist circuit/pi_match.spice`):

| Phase (deg) | best code, coil 1.0 | loss, coil 0.9 (dB) | loss, coil 1.0 (dB) | loss, coil 1.1 (dB) |
|---|---|---|---|---|
| 0 | 5 | 0.000 | 0.001 | 0.001 |
| 45 | 9 | 0.001 | 0.000 | 0.000 |
| 90 | 13 | 0.001 | 0.000 | 0.000 |
| 135 | 14 | 0.000 | 0.000 | 0.000 |
| 180 | 2 | 0.000 | 0.000 | 0.000 |
| 225 | 0 | 0.168 | 0.167 | 0.191 |
| 270 | 0 | 0.103 | 0.097 | 0.115 |
| 315 | 0 | 0.000 | 0.002 | 0.003 |

On transistors, with the logic co-simulated (`make antenna`, run "antenna", commit 00ddd6e), the calibration from code 8 with the antenna at 225 and 270 degrees ends at code 0, the best code of its own sweep, at tt and ss_hot, with `done` at cycle 30, and recovers 0.61 to 0.90 dB of GT.

![Transducer gain against antenna phase before and after calibration](plots/antenna.png)

## Plots

![S21 and S11 against bank code](plots/s21_s11_vs_code.png)

![S21 and noise figure against frequency at the best code](plots/frequency.png)

![Calibration from code 8 at tt on the model](plots/calibration.png)

The S21 and S11 sweep comes from the sparam bench of run "CI 5f10bae", the frequency sweep from `bench/frequency.sp` (`make datasheet-plots`, run on the build folder of that run) and the calibration trajectory from the model bench's record from code 8 at tt with +2 mV of offset, in the same run. The antenna plot comes from the model bench's calibrations against the antenna in the same run, the lower offset sign at each phase. `make datasheet-plots` (`whetra/datasheet_plots.py`) writes all four.

### Layout

![LNA core](plots/lna_core_layout.png) ![Bank](plots/bank_layout.png) ![Bias](plots/bias_layout.png) ![Decoupling](plots/decap_layout.png)

| Block | Area (um^2) |
|---|---|
| LNA core | 33,426 |
| Bank | 10,578 |
| Bias | 3,327 |
| Decoupling | 11,058 |

The detector, track-and-hold, preamplifier and latch are not drawn yet, and the coils are lumped models outside the macro.

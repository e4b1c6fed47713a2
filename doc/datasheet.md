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

Every figure below comes from run "CI cedbccf", the CI script on a clean clone of commit cedbccf. The whole circuit is simulated with the drawn LNA core, bank, bias and decoupling from their extraction (capacitance only, parallel fingers merged), and with the Pi's fixed capacitors, the lumped coils and the detection chain as schematics. This is "extracted" below. The rows marked "extracted, RC" are the same benches with the core's wire resistance as well (`make rf-rc`, part of CI). The rows marked "model" come from the behavioural model, whose parameters the model bench takes from transistor runs at the same corner. The noise figure and the decision noise are estimates from `.noise`.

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
| Supply power, calibration running (mW) | at most 16 at tt | 11.94 | | | | extracted |
| Second move from three codes below the best (cycle) | at most 8 | 7 | 7 | 7 | 7 | extracted |
| Bias start-up, 1 us and 100 us ramps (us) | at most 5 | 0.142 | 0.259 | 0.582 | -0.015 | extracted |
| Decision-chain offset, 3 sigma of 30 samples (mV) | within 2 | -1.13 to +1.19 | | | | extracted |
| Calibration error from every start code, offset +/-2 mV (dB) | at most 0.5 | 0.012 | 0.012 | 0.084 | 0.021 | model |
| Cycles from reset release to done, worst start code (cycles) | at most 32 | 31 | 31 | 31 | 31 | model |
| Model S21 against the transistors, worst code (dB) | at most 1 | 0.006 | 0.004 | 0.004 | 0.077 | model |
| S11 (stretch, dB) | at most -12 | -35.8 | -30.3 | -28.7 | -29.2 | extracted |
| IIP3 (stretch, dBm) | at least -10 | -2.4 | no figure | 3.7 | -9.7 | extracted |
| Least Rollett factor, 0.1 to 6 GHz (stretch) | above 1 | 4.90 | 8.20 | 8.39 | 2.85 | extracted |
| Least Rollett factor, 0.1 to 6 GHz | above 1 | 4.69 | 7.20 | 7.43 | 3.02 | extracted, RC |
| Start-up at -40 and 125 C (stretch, us) | at most 5 | 0.230, 0.021 | 0.582, 0.259 | 0.582, 0.259 | -0.015, -0.139 | extracted |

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
| Worst setup slack at ss_100C_1v60, 5% derate (ns) | at least 0 | 4.10 |
| Worst hold slack at ss_100C_1v60, 5% derate (ns) | at least 0 | 0.55 |
| Worst setup slack at ff_n40C_1v95, 5% derate (ns) | at least 0 | 10.16 |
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

The search ends within 31 cycles after release from any start code (the ten-compare limit binds on the starts from 12 to 15, far above the best code). From code 8, the product's start, it ends within 22 cycles at every corner (model). At 20 MHz the whole calibration takes at most 1.6 us after reset release.

### Decision noise

The held difference of two probes carries the LNA's own envelope noise and the decision chain's noise. The model bench estimates its rms value from `.noise` at every corner and adds a seeded Gaussian term of that size at every decision of its calibration records. The table counts the decisions whose outcome the noise turned round, over all 32 records of the corner (every start code, offset +2 and -2 mV).

| Corner | rms noise of a held difference (mV) | Detector slope (mV per mV of tank amplitude) | Decisions turned by noise | Worst calibration error (dB) |
|---|---|---|---|---|
| tt | 3.27 | 38.9 | 13 of 207 | 0.012 |
| ss_hot | 2.99 | 27.6 | 12 of 212 | 0.012 |
| ss_cold | 1.89 | 30.8 | 11 of 206 | 0.084 |
| ff_cold | 3.67 | 45.6 | 22 of 199 | 0.021 |

A turned decision costs a move near the best code, where neighbouring codes differ by less than 0.01 dB of S21, so the records still end within 0.08 dB of the best code's S21.

## Gain spread before and after calibration

S21 at 1.8 GHz at the start code 8 (before) and at the end code of the calibration from code 8 (after, the lower of the two offset signs). Each corner's process and supply is run at the corner's own temperature and at both ends of the range, so ss_hot and ss_cold give the same two points. Transistor S21 at the end code of a model calibration, run "CI cedbccf", model bench.

| Process and supply | Temperature (C) | Before (dB) | After (dB) |
|---|---|---|---|
| tt, 1.80 V | -40 | 12.81 | 12.87 |
| tt, 1.80 V | 27 | 12.54 | 12.61 |
| tt, 1.80 V | 125 | 12.11 | 12.18 |
| ss, 1.62 V | -40 | 11.49 | 11.57 |
| ss, 1.62 V | 125 | 11.40 | 11.53 |
| ff, 1.98 V | -40 | 13.16 | 13.18 |
| ff, 1.98 V | 125 | 12.06 | 12.08 |

Over these points S21 spans 11.40 to 13.16 dB before calibration (1.76 dB) and 11.53 to 13.18 dB after it (1.65 dB). Calibration raises S21 by 0.02 to 0.13 dB at every point. The spread itself is set by the constant-gm bias and the process, not by the match, so calibration narrows it by only 0.11 dB. With a 50 ohm antenna the Q = 5 Pi is broadband and the best code gives up little against code 8.

## Plots

![S21 and S11 against bank code](plots/s21_s11_vs_code.png)

![S21 and noise figure against frequency at the best code](plots/frequency.png)

![Calibration from code 8 at tt on the model](plots/calibration.png)

The S21 and S11 sweep comes from the sparam bench of run "CI cedbccf", the frequency sweep from `bench/frequency.sp` (`make datasheet-plots`, run on the build folder of that run) and the calibration trajectory from the model bench's record from code 8 at tt with +2 mV of offset, in the same run. `make datasheet-plots` (`whetra/datasheet_plots.py`) writes all three.

### Layout

![LNA core](plots/lna_core_layout.png) ![Bank](plots/bank_layout.png) ![Bias](plots/bias_layout.png) ![Decoupling](plots/decap_layout.png)

| Block | Area (um^2) |
|---|---|
| LNA core | 33,426 |
| Bank | 10,578 |
| Bias | 3,327 |
| Decoupling | 11,058 |

The detector, track-and-hold, preamplifier and latch are not drawn yet, and the coils are lumped models outside the macro.

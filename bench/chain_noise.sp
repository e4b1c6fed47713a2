* Whetra decision chain noise, an estimate from .noise at the best code
.include circuit/whetra.spice
.param code=7

* SUPPLY AND CONTROLS
* Both capacitors track and the latch sits in reset (clk high). oos starts
* high for the operating point and is lowered before the noise runs.
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vb0 code0 0 {vdd*(code - 2*floor(code/2))}
vb1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 code3 0 {vdd*floor(code/8)}
vta track_a 0 {vdd}
vtb track_b 0 {vdd}
voos oos 0 {vdd}

* ANTENNA AND LOAD
vsrc rf_src 0 dc 0 ac 1
rsrc rf_src rf_in 50
rload rf_out 0 50 noisy=0

* TEST CURRENTS
* ienv stands in for the rectified envelope at the NMOS follower's source, so
* its response at det is the chain's envelope response. ihold drives the
* preamp for its gain. Both are noiseless and carry no DC.
ienv 0 xdut.xdet.sfn dc 0 ac 0
ihold 0 xdut.hold_a dc 0 ac 0

* PINS
* With oos low the auto-zero and storage nodes have only opened switches to
* DC, and the operating point would leave them where junction leakage puts
* them. Noiseless resistors hold each at the value it had with oos high,
* which is where it stays while tracking. The detector's wide auto-zero
* switches leak tens of picoamps at 125 C, so its pins are 20 Mohm. Every
* corner lies below 15 kHz, under the first point above 20 kHz.
rpin1 xdut.xdet.g1a pin1 20meg noisy=0
rpin2 xdut.xdet.g1b pin2 20meg noisy=0
rpin9 xdut.xdet.g3a pin9 20meg noisy=0
rpin10 xdut.xdet.g3b pin10 20meg noisy=0
rpin3 xdut.xpre.g2a pin3 100meg noisy=0
rpin4 xdut.xpre.g2b pin4 100meg noisy=0
rpin5 xdut.out_p pin5 100meg noisy=0
rpin6 xdut.out_n pin6 100meg noisy=0
rpin7 xdut.hold_a pin7 100meg noisy=0
rpin8 xdut.hold_b pin8 100meg noisy=0
vpin1 pin1 0 0
vpin2 pin2 0 0
vpin3 pin3 0 0
vpin4 pin4 0 0
vpin5 pin5 0 0
vpin6 pin6 0 0
vpin7 pin7 0 0
vpin8 pin8 0 0
vpin9 pin9 0 0
vpin10 pin10 0 0

xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd 0 vdd 0 whetra

.control
set num_threads=1
* SAMPLE SPACINGS
* The first move holds its two samples 100 ns apart (the start code at the
* first edge after release, the probe two edges later) and decides 125 ns
* after the preamp's offset storage opens. The second move's samples are
* 150 ns apart and it decides 275 ns after that release.
let spacing = 150e-9
let spacing_move1 = 100e-9
let storage_gap = 275e-9
let storage_gap_move1 = 125e-9
let emf = 2*sqrt(2*50*1e-6)

* OPERATING POINT, OFFSET STORAGE CLOSED
* With oos high every auto-zero and storage node is tied to its reference, so
* this point is well defined. It is also the point the chain holds while it
* tracks, because the opened switches are then the only DC path of those
* nodes and carry no current.
op
set op_plot = $curplot
let ref_g1a = v(xdut.xdet.g1a)
let ref_g1b = v(xdut.xdet.g1b)
let ref_g3a = v(xdut.xdet.g3a)
let ref_det = v(xdut.det)
let ref_g2a = v(xdut.xpre.g2a)
let ref_outp = v(xdut.out_p)
alter vpin1 dc = $&ref_g1a
alter vpin2 dc = $&ref_g1b
let level = v(xdut.xdet.g3a)
alter vpin9 dc = $&level
let level = v(xdut.xdet.g3b)
alter vpin10 dc = $&level
alter vpin3 dc = $&ref_g2a
let level = v(xdut.xpre.g2b)
alter vpin4 dc = $&level
alter vpin5 dc = $&ref_outp
let level = v(xdut.out_n)
alter vpin6 dc = $&level
alter vpin7 dc = $&ref_det
alter vpin8 dc = $&ref_det

* OPERATING MARGINS
* Vds less Vdsat (Vsd less |Vdsat| for PMOS) of the pairs, tails, followers
* and mirror outputs of the detector and the preamp
let worst = 10
set worst_name = none
foreach device xdet.xmsn.msky130_fd_pr__nfet_01v8_lvt xdet.xmsp.msky130_fd_pr__pfet_01v8_lvt xdet.xm1a.msky130_fd_pr__nfet_01v8 xdet.xm1b.msky130_fd_pr__nfet_01v8 xdet.xmt1.msky130_fd_pr__nfet_01v8 xdet.xm2a.msky130_fd_pr__nfet_01v8 xdet.xm2b.msky130_fd_pr__nfet_01v8 xdet.xmt2.msky130_fd_pr__nfet_01v8 xdet.xm3a.msky130_fd_pr__nfet_01v8 xdet.xm3b.msky130_fd_pr__nfet_01v8 xdet.xmt3.msky130_fd_pr__nfet_01v8 xpre.xma.msky130_fd_pr__nfet_01v8_lvt xpre.xmb.msky130_fd_pr__nfet_01v8_lvt xpre.xmt1.msky130_fd_pr__nfet_01v8 xpre.xm2a.msky130_fd_pr__nfet_01v8_lvt xpre.xm2b.msky130_fd_pr__nfet_01v8_lvt xpre.xmt2.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.xdut.{$device}[vds]) - abs(@m.xdut.{$device}[vdsat])
  echo "margin $device $&margin"
  if margin < worst
    let worst = margin
    set worst_name = $device
  end
end
setplot const
let chain_margin_mv = 1000*{$op_plot}.worst
echo "smallest margin at $worst_name"

* OPERATING POINT, TRACKING STATE
* The same point with oos low, checked against the one above
alter voos dc = 0
op
let moved_now = abs(v(xdut.xdet.g1a) - {$op_plot}.ref_g1a) + abs(v(xdut.xdet.g1b) - {$op_plot}.ref_g1b) + abs(v(xdut.xdet.g3a) - {$op_plot}.ref_g3a) + abs(v(xdut.det) - {$op_plot}.ref_det) + abs(v(xdut.xpre.g2a) - {$op_plot}.ref_g2a) + abs(v(xdut.out_p) - {$op_plot}.ref_outp)
set moved_plot = $curplot
setplot const
let moved = {$moved_plot}.moved_now
echo "tracking point moved by $&moved V in total"

* TANK AMPLITUDE
ac lin 1 1.8g 1.8g
set rf_plot = $curplot
setplot const
let tank_amplitude = emf*abs({$rf_plot}.v(xdut.drain))

* LNA NOISE AT THE TANK
* ngspice runs .noise on SPARSE only
option sparse
noise v(xdut.drain) vsrc lin 1 1.8g 1.8g
set lna_plot = $curplot
setplot const
let relative_density = 2*({$lna_plot}.onoise_spectrum)^2/tank_amplitude^2

* ENVELOPE RESPONSE
* Normalised at its second frequency (70 kHz), where the coupling capacitors
* and the pins pass
alter vsrc ac = 0
alter ienv ac = 1
ac lin 2000 20k 100meg
set env_plot = $curplot
let gain_env = abs(v(xdut.det))
let response = (gain_env/gain_env[1])^2
let weight = 4*sin(pi*frequency*spacing)^2
let weight_move1 = 4*sin(pi*frequency*spacing_move1)^2
let band = mean(response)*length(response)*(frequency[1] - frequency[0])
let weighted = mean(response*weight)*length(weight)*(frequency[1] - frequency[0])
let weighted_move1 = mean(response*weight_move1)*length(weight)*(frequency[1] - frequency[0])
setplot const
let chain_bw_mhz = 1e-6*{$env_plot}.band
let env_noise_rel = sqrt(relative_density*{$env_plot}.weighted)
let env_noise_rel_move1 = sqrt(relative_density*{$env_plot}.weighted_move1)
let conversion = {$env_plot}.gain_env[1]
alter ienv ac = 0
alter vsrc ac = 1

* DETECTOR NOISE AT DET
noise v(xdut.det) vsrc lin 2000 20k 100meg
setplot previous
let weight = 4*sin(pi*frequency*spacing)^2
let weight_move1 = 4*sin(pi*frequency*spacing_move1)^2
let total = mean(onoise_spectrum^2*weight)*length(weight)*(frequency[1] - frequency[0])
let total_move1 = mean(onoise_spectrum^2*weight_move1)*length(weight)*(frequency[1] - frequency[0])
set det_plot = $curplot
setplot const
let detector_v2 = {$det_plot}.total
let detector_v2_move1 = {$det_plot}.total_move1

* TRACK-AND-HOLD NOISE
* Both switches track, so det cancels and hold_a less hold_b holds the two
* switches' own noise, which is independent from sample to sample
noise v(xdut.hold_a, xdut.hold_b) vsrc lin 2000 1meg 4g
setplot previous
let total = mean(onoise_spectrum^2)*length(frequency)*(frequency[1] - frequency[0])
set hold_plot = $curplot
setplot const
let hold_v2 = {$hold_plot}.total

* PREAMPLIFIER NOISE, INPUT-REFERRED
* Both capacitors hold, so only the preamp's own devices reach its output.
* The output noise is referred to the input by the gain near 1 MHz.
alter vta dc = 0
alter vtb dc = 0
alter vsrc ac = 0
alter ihold ac = 1
ac lin 2000 20k 400meg
set gain_plot = $curplot
let preamp_gain = abs((v(xdut.out_p) - v(xdut.out_n))/(v(xdut.hold_a) - v(xdut.hold_b)))
alter ihold ac = 0
alter vsrc ac = 1
noise v(xdut.out_p, xdut.out_n) vsrc lin 2000 20k 400meg
setplot previous
let weight = 4*sin(pi*frequency*storage_gap)^2
let weight_move1 = 4*sin(pi*frequency*storage_gap_move1)^2
let total = mean(onoise_spectrum^2*weight)*length(weight)*(frequency[1] - frequency[0])/{$gain_plot}.preamp_gain[5]^2
let total_move1 = mean(onoise_spectrum^2*weight_move1)*length(weight)*(frequency[1] - frequency[0])/{$gain_plot}.preamp_gain[5]^2
set pre_plot = $curplot
setplot const
let preamp_v2 = {$pre_plot}.total
let preamp_v2_move1 = {$pre_plot}.total_move1
let preamp_gain_low = {$gain_plot}.preamp_gain[5]

* POLY RESISTORS AS NOISE SOURCES
* The first-stage load must be heard at det. The follower gate resistor is
* heard by both followers and should mostly cancel.
noise v(xdut.det) vsrc lin 1 2meg 2meg 1
let load_now = sqrt(onoise_r.xdut.xdet.xrl1a.rbody^2)
let gate_now = sqrt(onoise_r.xdut.xdet.xrsfg.rbody^2)
set poly_plot = $curplot
setplot const
let load_density = {$poly_plot}.load_now
let gate_density = {$poly_plot}.gate_now
echo "poly load resistor at det $&load_density V/sqrt(Hz), gate resistor $&gate_density V/sqrt(Hz)"

* RESULTS
let chain_noise_mv = 1000*sqrt(detector_v2 + hold_v2 + preamp_v2)
let chain_noise_mv_move1 = 1000*sqrt(detector_v2_move1 + hold_v2 + preamp_v2_move1)
let detector_mv_move1 = 1000*sqrt(detector_v2_move1)
let detector_mv = 1000*sqrt(detector_v2)
let hold_mv = 1000*sqrt(hold_v2)
let preamp_mv = 1000*sqrt(preamp_v2)
echo "estimate from .noise, held difference of two samples 150 ns apart (first move 100 ns)"
echo "first move: detector $&detector_mv_move1 mV"
echo "tank amplitude $&tank_amplitude V, envelope conversion $&conversion V/A"
echo "detector $&detector_mv mV, track-and-hold $&hold_mv mV, preamp $&preamp_mv mV, preamp gain $&preamp_gain_low"
if moved < 5e-3 & load_density > 0 & tank_amplitude > 0
  echo "env_noise_rel = $&env_noise_rel"
  echo "chain_noise_mv = $&chain_noise_mv"
  echo "env_noise_rel_move1 = $&env_noise_rel_move1"
  echo "chain_noise_mv_move1 = $&chain_noise_mv_move1"
  echo "chain_bw_mhz = $&chain_bw_mhz"
  echo "chain_margin_mv = $&chain_margin_mv"
else
  echo "tracking point not reached or a silent poly resistor, no figures"
end
.endc
.end

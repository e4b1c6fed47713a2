* Whetra whole-circuit calibration with the logic co-simulated
.include circuit/whetra.spice

.param tone_freq=1.80037g
.csparam t_carrier = {1/tone_freq}
* -30 dBm available from 50 ohm
.param tone_emf={2*sqrt(2*50*1e-6)}
.param t_release=300n
* the inverter output rises at 25 ns + k * 50 ns
.param t_edge1={25n + 50n*(floor((t_release - 25n)/50n) + 1)}
.param cycles=8
* ends 2 ns after the last cycle is read mid-cycle
.param t_stop={t_edge1 + (cycles - 0.5)*50n + 2n}
.csparam t_stop = {t_stop}
.csparam cycles = {cycles}
* set by the calibration script
.param start_code=0
.csparam start = {start_code}

* SUPPLY
vdd vdd 0 {vdd}
vmon vmon 0 {vdd}

* ANTENNA AND LOAD
vtone tone 0 dc 0 sin(0 {tone_emf} {tone_freq})
rsrc tone rf_in 50
rload rf_out 0 50 noisy=0

* CLOCK, 20 MHz
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vmon vmon clk sky130_fd_sc_hd__inv_2

* RESET AND START CODE
* Reset is asserted from time zero. The logic shows its reset state without
* a clock edge, so the operating point is the product's reset state.
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
vs0 s0 0 {vdd*(start_code - 2*floor(start_code/2))}
vs1 s1 0 {vdd*(floor(start_code/2) - 2*floor(start_code/4))}
vs2 s2 0 {vdd*(floor(start_code/4) - 2*floor(start_code/8))}
vs3 s3 0 {vdd*floor(start_code/8)}

* NULL RUN SOURCES
* The null run holds the bank's inputs at the start code and replays two
* winning decisions to the logic, so the track and hold sequence is the
* real one while the tank does not move.
vh0 held0 0 {vdd*(start_code - 2*floor(start_code/2))}
vh1 held1 0 {vdd*(floor(start_code/2) - 2*floor(start_code/4))}
vh2 held2 0 {vdd*(floor(start_code/4) - 2*floor(start_code/8))}
vh3 held3 0 {vdd*floor(start_code/8)}
vreplay replay 0 pwl(0 0 {t_edge1 + 3.5*50n} 0 {t_edge1 + 3.5*50n + 100p} {vdd})

* LOGIC
* Equal thresholds keep X off the logic inputs, because Icarus takes 0-X-1 as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model to_gate dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
* ngspice lowercases the path in sim_args, so the bench script copies the
* compiled logic into the run folder and it is named here without a folder.
.model fsm d_cosim simulation="ivlng" sim_args=["cal_fsm.vvp"] delay=100p
ain [clk rst_n cmp s3 s2 s1 s0] [d_clk d_rst_n d_cmp d_s3 d_s2 d_s1 d_s0] to_logic
afsm [d_clk d_rst_n d_cmp d_s3 d_s2 d_s1 d_s0]
+ [l_c3 l_c2 l_c1 l_c0 l_ta l_tb l_oos d_k3 d_k2 d_k1 d_k0 d_done] fsm
aout [d_c3 d_c2 d_c1 d_c0 d_ta d_tb d_oos d_k3 d_k2 d_k1 d_k0 d_done]
+ [code3 code2 code1 code0 track_a track_b oos k3 k2 k1 k0 done] to_gate

* RESET STATE AT THE OPERATING POINT
* d_cosim drives its outputs low until Icarus has run, which is after the
* operating point. For the first nanosecond the bench ORs in the reset values
* (offset storage, both capacitors tracking, the start code), so the transient
* starts from the settled reset state. The logic shows the same values itself
* from 0.2 ns on.
vop op_reset 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
aop [op_reset] [d_op] to_logic
.model gate_or d_or rise_delay=100p fall_delay=100p
.model gate_and d_and rise_delay=100p fall_delay=100p
aor_ta [l_ta d_op] d_ta gate_or
aor_tb [l_tb d_op] d_tb gate_or
aor_oos [l_oos d_op] d_oos gate_or
aand3 [d_op d_s3] o_s3 gate_and
aand2 [d_op d_s2] o_s2 gate_and
aand1 [d_op d_s1] o_s1 gate_and
aand0 [d_op d_s0] o_s0 gate_and
aor_c3 [l_c3 o_s3] d_c3 gate_or
aor_c2 [l_c2 o_s2] d_c2 gate_or
aor_c1 [l_c1 o_s1] d_c1 gate_or
aor_c0 [l_c0 o_s0] d_c0 gate_or

* MONITORS
* cal_code and done are read through kit inverters on their own supply, so
* they draw nothing from the macro's vdd.
xk3 k3 0 0 vmon vmon k3_n sky130_fd_sc_hd__inv_1
xk2 k2 0 0 vmon vmon k2_n sky130_fd_sc_hd__inv_1
xk1 k1 0 0 vmon vmon k1_n sky130_fd_sc_hd__inv_1
xk0 k0 0 0 vmon vmon k0_n sky130_fd_sc_hd__inv_1
xdn done 0 0 vmon vmon done_n sky130_fd_sc_hd__inv_1

xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd 0 vdd 0 whetra

.control
set num_threads=1

* CALIBRATION TRANSIENT
save vdd clk rst_n k3_n k2_n k1_n k0_n done_n i(vdd) xdut.gate xdut.hold_a xdut.hold_b xdut.det
tran 20p $&t_stop 0 20p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5*supply

* CLOCK EDGES AFTER RELEASE
meas tran t_rel when v(rst_n)=$&half rise=1
meas tran t_edge1 when v(clk)=$&half rise=1 td=$&t_rel
meas tran t_edge2 when v(clk)=$&half rise=2 td=$&t_rel
let period = t_edge2 - t_edge1
if (period < 49n) | (period > 51n)
  echo "error: clock period of $&period s read after release"
  quit 1
end

* CAL_CODE AFTER EACH CYCLE
* Outputs are read mid-cycle at the monitor inverters, which invert each bit.
let n = 1
let move2_cycle = 0
let done_cycle = 0
let cal = start
while n <= cycles
  let at = t_edge1 + (n - 0.5)*period
  let i = floor(mean(time lt at)*length(time))
  let cal = 8*(v(k3_n)[i] lt half) + 4*(v(k2_n)[i] lt half) + 2*(v(k1_n)[i] lt half) + (v(k0_n)[i] lt half)
  let det_mid = v(xdut.det)[i]
  let a_mid = v(xdut.hold_a)[i]
  let b_mid = v(xdut.hold_b)[i]
  echo cycle $&n cal_code $&cal det $&det_mid hold_a $&a_mid hold_b $&b_mid
  if (cal eq start + 2) & (move2_cycle eq 0)
    let move2_cycle = n
  end
  * ngspice reads an indexed vector in an if condition wrongly, so compare in a let
  let done_low = v(done_n)[i] lt half
  if (done_low eq 1) & (done_cycle eq 0)
    let done_cycle = n
  end
  let n = n + 1
end

* SETTLED START
* Drift of det over the last cycle of reset, each level averaged over whole
* carrier periods so that ripple does not count.
let t_last = t_edge1 - 2n
let t_from = t_last - 9*t_carrier
meas tran det_end avg v(xdut.det) from=$&t_from to=$&t_last
let t_last = t_last - period
let t_from = t_last - 9*t_carrier
meas tran det_before avg v(xdut.det) from=$&t_from to=$&t_last
let settle_drift_mv = 1000*(det_end - det_before)

* HELD DIFFERENCES OF THE FIRST TWO MOVES
* B holds the first probe at edge 3 and A the second at edge 6, and the
* latch fires half a cycle later. Each difference is the probe's level less
* the level it is compared with, read 2 ns ahead of the firing, before the
* latch's kickback reaches the capacitors.
let t_cmp1 = t_edge1 + 2.5*period - 2n
let t_cmp2 = t_edge1 + 5.5*period - 2n
meas tran hold_a1 find v(xdut.hold_a) at=$&t_cmp1
meas tran hold_b1 find v(xdut.hold_b) at=$&t_cmp1
meas tran hold_a2 find v(xdut.hold_a) at=$&t_cmp2
meas tran hold_b2 find v(xdut.hold_b) at=$&t_cmp2
let held_move1_mv = 1000*(hold_b1 - hold_a1)
let held_move2_mv = 1000*(hold_a2 - hold_b2)

* GATE SETTLING
* The gate's DC level does not depend on the code, so its mean over whole
* carrier periods before reset release is the final value for every code.
let t_ref = t_rel - 40*t_carrier
meas tran gate_ref avg v(xdut.gate) from=$&t_ref to=$&t_rel
let k = 3
let gate_err_uv = 0
while k <= 6
  let t_hold = t_edge1 + (k - 1)*period
  let t_from = t_hold - 9*t_carrier
  meas tran gate_now avg v(xdut.gate) from=$&t_from to=$&t_hold
  let err = 1e6*abs(gate_now - gate_ref)
  echo hold edge of cycle $&k gate error uV $&err
  if err > gate_err_uv
    let gate_err_uv = err
  end
  let k = k + 1
end

* SUPPLY POWER WHILE CALIBRATING
* The null run ends at cycle 6 and has no power figure.
let t_end = t_edge1 + 6*period
let power_mw = 0
if t_end < t_stop
  meas tran i_avg avg i(vdd) from=$&t_rel to=$&t_end
  let power_mw = -1000*supply*i_avg
end

if move2_cycle > 0
  echo "move2_cycle = $&move2_cycle"
else
  echo "no second move: cal_code never reached start_code + 2"
end
if done_cycle > 0
  echo "done_cycle = $&done_cycle"
end
echo "end_code = $&cal"
if power_mw > 0
  echo "power_mw = $&power_mw"
end
echo "held_move1_mv = $&held_move1_mv"
echo "held_move2_mv = $&held_move2_mv"
echo "settle_drift_mv = $&settle_drift_mv"
echo "gate_settle_uv = $&gate_err_uv"
.endc
.end

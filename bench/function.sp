* Whetra whole-circuit calibration from three codes below the best code
.include circuit/whetra.spice

.param tone_freq=1.80037g
.csparam t_carrier = {1/tone_freq}
* -30 dBm available from 50 ohm
.param tone_emf={2*sqrt(2*50*1e-6)}
.param t_release=200n
* ten cycles after release
.param t_stop={t_release+550n}
.csparam t_stop = {t_stop}
* set by the calibration script from the sweep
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
* The inverter output rises at 25 ns + k * 50 ns.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vmon vmon clk sky130_fd_sc_hd__inv_2

* RESET AND START CODE
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
vs0 s0 0 {vdd*(start_code - 2*floor(start_code/2))}
vs1 s1 0 {vdd*(floor(start_code/2) - 2*floor(start_code/4))}
vs2 s2 0 {vdd*(floor(start_code/4) - 2*floor(start_code/8))}
vs3 s3 0 {vdd*floor(start_code/8)}

* LOGIC
* Equal thresholds keep X off the logic inputs, because Icarus takes 0-X-1 as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model to_gate dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"] delay=100p
ain [clk rst_n cmp s3 s2 s1 s0] [d_clk d_rst_n d_cmp d_s3 d_s2 d_s1 d_s0] to_logic
afsm [d_clk d_rst_n d_cmp d_s3 d_s2 d_s1 d_s0]
+ [d_c3 d_c2 d_c1 d_c0 d_ta d_tb d_oos d_k3 d_k2 d_k1 d_k0 d_done] fsm
aout [d_c3 d_c2 d_c1 d_c0 d_ta d_tb d_oos d_k3 d_k2 d_k1 d_k0 d_done]
+ [code3 code2 code1 code0 track_a track_b oos k3 k2 k1 k0 done] to_gate

* MONITORS
* cal_code and done are read through kit inverters on their own supply, so
* they draw nothing from the macro's vdd.
xk3 k3 0 0 vmon vmon k3_n sky130_fd_sc_hd__inv_1
xk2 k2 0 0 vmon vmon k2_n sky130_fd_sc_hd__inv_1
xk1 k1 0 0 vmon vmon k1_n sky130_fd_sc_hd__inv_1
xk0 k0 0 0 vmon vmon k0_n sky130_fd_sc_hd__inv_1
xdn done 0 0 vmon vmon done_n sky130_fd_sc_hd__inv_1

xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd 0 whetra

.control
set num_threads=1

* CALIBRATION TRANSIENT
save vdd clk rst_n k3_n k2_n k1_n k0_n done_n i(vdd) xdut.gate xdut.hold_a xdut.hold_b xdut.det code0 code1 code2 code3 track_a track_b oos cmp
tran 20p $&t_stop 0 20p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5*supply

* CLOCK EDGES AFTER RELEASE
meas tran t_rel when v(rst_n)=$&half rise=1
meas tran t_edge1 when v(clk)=$&half rise=1 td=$&t_rel
meas tran t_edge2 when v(clk)=$&half rise=2 td=$&t_rel
let period = t_edge2 - t_edge1

* CAL_CODE AFTER EACH CYCLE
* Outputs are read mid-cycle at the monitor inverters, which invert each bit.
let n = 1
let move2_cycle = 0
while n <= 10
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
  let n = n + 1
end

* HELD DIFFERENCES OF THE FIRST TWO MOVES
* The latch fires half a cycle after B holds start+1 (cycle 4) and after A
* holds start+2 (cycle 6). Each difference is the probe's level less the
* level of the code it is compared with. Both are read 2 ns ahead of the
* firing, before the latch's kickback reaches the capacitors.
let t_cmp1 = t_edge1 + 3.5*period - 2n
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
let t_end = t_edge1 + 10*period
meas tran i_avg avg i(vdd) from=$&t_rel to=$&t_end
let power_mw = -1000*supply*i_avg

if move2_cycle > 0
  echo "move2_cycle = $&move2_cycle"
else
  echo "no second move: cal_code never reached start_code + 2"
end
echo "power_mw = $&power_mw"
echo "held_move1_mv = $&held_move1_mv"
echo "held_move2_mv = $&held_move2_mv"
echo "gate_settle_uv = $&gate_err_uv"
.endc
.end

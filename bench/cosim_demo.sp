* cal_fsm in d_cosim between kit inverters

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* Inverter output rises at 25 ns + k * 50 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_src clk_in 50
xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_1
cclk clk 0 2f

* RESET AND DECISIONS
* Release between edges, so edge 1 is at 125 ns. Decisions are read at
* edges 5, 7, 9, 11 and 13, and cmp is high only for the one at edge 7.
vrst rst_n 0 pwl(0 0 110n 0 110.1n {vdd})
vcmp cmp 0 pwl(0 0 400.2n 0 400.3n {vdd} 500.2n {vdd} 500.3n 0)

* Equal thresholds keep X off the logic inputs, because Icarus takes 0-X-1 as two rising edges
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model to_gate dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* start_code 6, bit 3 first as ivlng maps a vector
aclk [clk rst_n cmp vss vdd vdd vss] [d_clk d_rst_n d_cmp d_s3 d_s2 d_s1 d_s0] to_logic

* LOGIC
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"] delay=100p
afsm [d_clk d_rst_n d_cmp d_s3 d_s2 d_s1 d_s0]
+ [d_c3 d_c2 d_c1 d_c0 d_ta d_tb d_oos d_k3 d_k2 d_k1 d_k0 d_done] fsm

* OUTPUT DRIVERS
aout [d_c3 d_c2 d_c1 d_c0 d_ta d_tb d_oos d_k3 d_k2 d_k1 d_k0 d_done]
+ [c3 c2 c1 c0 ta tb oos k3 k2 k1 k0 done] to_gate
xc3 c3 vss vss vdd vdd c3_n sky130_fd_sc_hd__inv_1
xc2 c2 vss vss vdd vdd c2_n sky130_fd_sc_hd__inv_1
xc1 c1 vss vss vdd vdd c1_n sky130_fd_sc_hd__inv_1
xc0 c0 vss vss vdd vdd c0_n sky130_fd_sc_hd__inv_1
xta ta vss vss vdd vdd ta_n sky130_fd_sc_hd__inv_1
xtb tb vss vss vdd vdd tb_n sky130_fd_sc_hd__inv_1
xoos oos vss vss vdd vdd oos_n sky130_fd_sc_hd__inv_1
xk3 k3 vss vss vdd vdd k3_n sky130_fd_sc_hd__inv_1
xk2 k2 vss vss vdd vdd k2_n sky130_fd_sc_hd__inv_1
xk1 k1 vss vss vdd vdd k1_n sky130_fd_sc_hd__inv_1
xk0 k0 vss vss vdd vdd k0_n sky130_fd_sc_hd__inv_1
xdone done vss vss vdd vdd done_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd clk rst_n c3_n c2_n c1_n c0_n ta_n tb_n oos_n k3_n k2_n k1_n k0_n done_n
tran 50p 760n

* EDGES
let half = 0.5 * v(vdd)[0]
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_edge1 when v(clk)=$&half rise=1 td=$&t_release
meas tran t_edge2 when v(clk)=$&half rise=2 td=$&t_release
let period = t_edge2 - t_edge1

* CYCLE TABLE
* Outputs are read mid-cycle at the inverters, which invert every bit.
* Cycle 0 is the last half cycle in reset. Track 1 is A, 2 is B.
compose expect_code values 6 6 6 7 7 8 8 9 9 10 10 8 8 9
compose expect_cal values 6 6 6 6 6 7 7 8 8 9 9 9 9 9
compose expect_track values 0 0 1 2 0 1 0 2 0 1 0 1 0 0
let mismatches = 0
let n = 0
while n <= 13
  let at = t_edge1 + (n - 0.5) * period
  let i = floor(mean(time lt at) * length(time))
  let code = 8 * (v(c3_n)[i] lt half) + 4 * (v(c2_n)[i] lt half) + 2 * (v(c1_n)[i] lt half) + (v(c0_n)[i] lt half)
  let cal = 8 * (v(k3_n)[i] lt half) + 4 * (v(k2_n)[i] lt half) + 2 * (v(k1_n)[i] lt half) + (v(k0_n)[i] lt half)
  let track = (v(ta_n)[i] lt half) + 2 * (v(tb_n)[i] lt half)
  let offset = v(oos_n)[i] lt half
  let finished = v(done_n)[i] lt half
  echo "cycle $&n: code $&code cal_code $&cal track $&track oos $&offset done $&finished"
  let mismatches = mismatches + (code ne expect_code[n]) + (cal ne expect_cal[n]) + (track ne expect_track[n])
  let mismatches = mismatches + (offset ne (n eq 1)) + (finished ne (n eq 13))
  let n = n + 1
end
echo "mismatches against the expected sequence: $&mismatches"

* SECOND MOVE
* From start 6, cal_code bit 3 rises first when cal_code reaches 8
meas tran t_move2 when v(k3_n)=$&half fall=1
let move2_cycle = floor((t_move2 - t_edge1) / period) + 1
echo "move2_cycle = $&move2_cycle"
.endc
.end

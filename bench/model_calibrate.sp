* Whetra calibration on the behavioural model with the logic co-simulated
* the model's table and its decision noise, written by the model script
.include model_table.spice
.include decision_noise.spice

.param vdd=1.8
.param start_code=8
.param t_release=300n
.param cycles=34
.csparam t_stop = {t_release + cycles*50n}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK, 20 MHz, rising at 25 ns + k * 50 ns
vclk clk_src 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
rclk clk_src clk 50

* RESET AND START CODE
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd})
rrst rst_src rst_n 50
vs0 s0 0 {vdd*(start_code - 2*floor(start_code/2))}
vs1 s1 0 {vdd*(floor(start_code/2) - 2*floor(start_code/4))}
vs2 s2 0 {vdd*(floor(start_code/4) - 2*floor(start_code/8))}
vs3 s3 0 {vdd*floor(start_code/8)}

* LOGIC
* Equal thresholds keep X off the logic inputs, because Icarus takes 0-X-1 as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model to_model dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
* ngspice lowercases the path in sim_args, so the bench script copies the
* compiled logic into the run folder and it is named here without a folder.
.model fsm d_cosim simulation="ivlng" sim_args=["cal_fsm.vvp"] delay=100p
ain [clk rst_n cmp s3 s2 s1 s0] [d_clk d_rst_n d_cmp d_s3 d_s2 d_s1 d_s0] to_logic
afsm [d_clk d_rst_n d_cmp d_s3 d_s2 d_s1 d_s0]
+ [d_c3 d_c2 d_c1 d_c0 d_ta d_tb d_oos d_k3 d_k2 d_k1 d_k0 d_done] fsm
aout [d_c3 d_c2 d_c1 d_c0 d_ta d_tb d_oos d_k3 d_k2 d_k1 d_k0 d_done]
+ [code3 code2 code1 code0 track_a track_b oos k3 k2 k1 k0 done] to_model

* MODEL
xmodel code3 code2 code1 code0 oos track_a track_b noise cmp det hold_a hold_b s21 tank 0 whetra_model

.control
set num_threads=1
pre_osdi whetra.osdi
save clk rst_n code3 code2 code1 code0 track_a track_b oos k3 k2 k1 k0 done cmp hold_a hold_b noise s21
tran 0.2n $&t_stop 0 1n
linearize
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(clk) v(rst_n) v(code3) v(code2) v(code1) v(code0) v(track_a) v(track_b) v(oos) v(k3) v(k2) v(k1) v(k0) v(done) v(cmp) v(hold_a) v(hold_b) v(noise) v(s21)
.endc
.end

* Whetra in its package: S-parameters over the bank codes and Rollett factor at the best code
.include circuit/whetra.spice

* PACKAGE
* Each supply pin carries 1 nH and 0.1 ohm of bond wire. L_d returns to the
* board's supply and L_s to the board's ground, and both RF ports are
* referred to the board's ground (node 0).
vboard board_vdd 0 {vdd}
lvdd board_vdd vdd_wire 1n
rvdd vdd_wire vdd 0.1
lvss vss vss_wire 1n
rvss vss_wire 0 0.1

* CONTROLS
* The bank code and the calibration controls come from the logic on the
* chip, so they are referred to the chip's own ground.
vclk clk vss 0
vb0 code0 vss 0
vb1 code1 vss 0
vb2 code2 vss 0
vb3 code3 vss 0
vta track_a vss 0
vtb track_b vss 0
voos oos vss 0

* PORTS
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd vss board_vdd 0 whetra

.control
set num_threads=1
op
let supply = v(board_vdd)

* CODE SWEEP AT 1.8 GHZ
let s21_code = vector(16)
let s11_code = vector(16)
let code = 0
while code < 16
  alter vb0 dc = supply*(code - 2*floor(code/2))
  alter vb1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = supply*floor(code/8)
  sp lin 1 1.8g 1.8g
  let tmp = db(s_2_1)
  set s21_now = $&tmp
  let tmp = db(s_1_1)
  set s11_now = $&tmp
  destroy
  setplot op1
  let s21_code[code] = $s21_now
  let s11_code[code] = $s11_now
  echo code $&code s21 $s21_now s11 $s11_now
  let code = code + 1
end
let best = 0
let code = 1
while code < 16
  if s21_code[code] > s21_code[best]
    let best = code
  end
  let code = code + 1
end
let s21_best = s21_code[best]
let s11_best = s11_code[best]
echo "best_code = $&best"
echo "s21_db = $&s21_best"
echo "s11_db = $&s11_best"

* ROLLETT FACTOR AT THE BEST CODE
alter vb0 dc = supply*(best - 2*floor(best/2))
alter vb1 dc = supply*(floor(best/2) - 2*floor(best/4))
alter vb2 dc = supply*(floor(best/4) - 2*floor(best/8))
alter vb3 dc = supply*floor(best/8)
sp lin 600 0.1g 6g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2)*mag(s_2_1))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
.endc
.end

* Whetra Rollett stability factor from 0.1 to 6 GHz, best bank code
.include circuit/whetra.spice

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vclk clk 0 0
vb0 code0 0 0
vb1 code1 0 0
vb2 code2 0 0
vb3 code3 0 0
vta track_a 0 0
vtb track_b 0 0
voos oos 0 0

* PORTS
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd 0 vdd 0 whetra

.control
set num_threads=1
op
let supply = v(vdd)

* CODE SWEEP
let s21_code = vector(16)
let code = 0
while code < 16
  alter vb0 dc = supply*(code - 2*floor(code/2))
  alter vb1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = supply*floor(code/8)
  sp lin 1 1.8g 1.8g
  let tmp = db(s_2_1)
  set s21_now = $&tmp
  destroy
  setplot op1
  let s21_code[code] = $s21_now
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
alter vb0 dc = supply*(best - 2*floor(best/2))
alter vb1 dc = supply*(floor(best/2) - 2*floor(best/4))
alter vb2 dc = supply*(floor(best/4) - 2*floor(best/8))
alter vb3 dc = supply*floor(best/8)
echo "stability at code $&best"

* ROLLETT FACTOR
sp lin 600 0.1g 6g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2)*mag(s_2_1))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))
echo "largest |delta| $&delta_max"
print k_min
.endc
.end

* Whetra S-parameters at 1.8 GHz over the 16 bank codes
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

* BEST CODE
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

* PEAK OF S21 AT THE BEST CODE
* 5 MHz steps over 1.5 to 2.1 GHz. A peak on either end of the sweep is
* printed as that end, which misses the centring row anyway.
alter vb0 dc = supply*(best - 2*floor(best/2))
alter vb1 dc = supply*(floor(best/2) - 2*floor(best/4))
alter vb2 dc = supply*(floor(best/4) - 2*floor(best/8))
alter vb3 dc = supply*floor(best/8)
sp lin 121 1.5g 2.1g
let s21_mag = mag(s_2_1)
let on_peak = s21_mag ge vecmax(s21_mag)
let peak_ghz = vecmax(real(frequency)*on_peak)/1e9
echo "peak_ghz = $&peak_ghz"
destroy
setplot op1

* FIRST TWO MOVES FROM BEST - 3
if best >= 3
  let step1_db = s21_code[best - 2] - s21_code[best - 3]
  let step2_db = s21_code[best - 1] - s21_code[best - 2]
  echo "step1_db = $&step1_db"
  echo "step2_db = $&step2_db"
else
  echo "best code below 3 leaves no start at best - 3, no step figures"
end
.endc
.end

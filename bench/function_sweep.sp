* Whetra S21 sweep over the bank codes for the calibration bench
.include circuit/whetra.spice

.param tone_freq=1.80037g
* -30 dBm available from the antenna. With a mismatched antenna the source
* resistance is its real part, and the printed gain is the transducer gain,
* which is S21 with 50 ohm.
.param tone_emf={2*sqrt(2*50*1e-6)}
.param r_source=50
.csparam r_source = {r_source}

* SUPPLY
vdd vdd 0 {vdd}

* ANTENNA AND LOAD
vtone tone 0 dc 0 ac 1 sin(0 {tone_emf} {tone_freq})
rsrc tone rf_in 50
rload rf_out 0 50 noisy=0

* CONTROLS
vclk clk 0 0
vb0 code0 0 0
vb1 code1 0 0
vb2 code2 0 0
vb3 code3 0 0
vta track_a 0 0
vtb track_b 0 0
voos oos 0 0

xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd 0 vdd 0 whetra
.control
set num_threads=1
op
let supply = v(vdd)
let code = 0
while code < 16
  alter vb0 dc = supply*(code - 2*floor(code/2))
  alter vb1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = supply*floor(code/8)
  ac lin 1 1.8g 1.8g
  let s21 = db(v(rf_out)/v(tone)) + 10*log10(4*r_source/50)
  set s21_now = $&s21
  destroy
  setplot op1
  echo "sweep code $&code s21_db $s21_now"
  let code = code + 1
end
.endc
.end

* Whetra input third-order intercept, two tones at the best bank code
.include circuit/whetra.spice

* Tones 10 MHz apart on a 5 MHz grid, so a 200 ns window holds whole
* periods of both tones and of both third-order products
.param f1=1.795g f2=1.805g pin1=-42 pin2=-36 t_step=250n
.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam pin1 = {pin1}
.csparam pin2 = {pin2}
.csparam t_step = {t_step}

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
vp1 rf_port 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_port2 0 dc 0 ac 1 portnum 2 z0 50
* Each tone has pin1 dBm available from 50 ohm, then pin2 after t_step
btone rf_tone 0 v = 2*sqrt(2*50*1e-3*pow(10, (time < t_step ? pin1 : pin2)/10))*(sin(2*pi*f1*time) + sin(2*pi*f2*time))
rsrc rf_tone rf_drive 50
rload rf_load 0 50

* Switches pick the ports used by each analysis.
rswp rf_port rf_in 1m
rswq rf_port2 rf_out 1m
rswt rf_drive rf_in 1g
rswl rf_out rf_load 1g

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
echo "two tones at code $&best"
alter rswp r = 1g
alter rswq r = 1g
alter rswt r = 1m
alter rswl r = 1m

* TWO LEVELS
* Levels 6 dB apart, so the third-order products should rise 18 dB. At -30
* dBm a tone the products already rise near 5 dB per dB, so both levels sit
* well below it. Each window is 200 ns and starts 50 ns after the level is set.
let t_stop = 2*t_step
tran 5p $&t_stop 0 5p
linearize v(rf_out)
let sample = 5e-12
let window = 200e-9
let starts = vector(2)
let starts[0] = 50e-9
let starts[1] = t_step + 50e-9
let levels = vector(2)
let levels[0] = pin1
let levels[1] = pin2
let tones = vector(4)
let tones[0] = f1
let tones[1] = f2
let tones[2] = 2*f1 - f2
let tones[3] = 2*f2 - f1
let fund_dbm = vector(2)
let im3_dbm = vector(2)
let power = vector(4)
let k = 0
while k < 2
  let i0 = floor(starts[k]/sample + 0.5)
  let i1 = i0 + floor(window/sample + 0.5) - 1
  let m = 0
  while m < 4
    let phase = 2*pi*tones[m]*time
    let vc = mean(v(rf_out)[i0,i1]*cos(phase[i0,i1]))
    let vs = mean(v(rf_out)[i0,i1]*sin(phase[i0,i1]))
    let power[m] = 10*log10(4*(vc^2 + vs^2)/(2*50)/1e-3)
    let m = m + 1
  end
  let fund_dbm[k] = (power[0] + power[1])/2
  let im3_dbm[k] = (power[2] + power[3])/2
  let level = levels[k]
  let fund_now = fund_dbm[k]
  let lower = power[2]
  let upper = power[3]
  echo level $&level dBm, fundamental $&fund_now dBm, third-order lower $&lower upper $&upper dBm
  let k = k + 1
end

* SLOPE-CORRECTED INTERCEPT
let slope_fund = (fund_dbm[1] - fund_dbm[0])/(levels[1] - levels[0])
let slope_im3 = (im3_dbm[1] - im3_dbm[0])/(levels[1] - levels[0])
echo slope of the fundamental $&slope_fund, of the third-order products $&slope_im3
let offset_fund = fund_dbm[0] - slope_fund*levels[0]
let offset_im3 = im3_dbm[0] - slope_im3*levels[0]
if (slope_im3 > 2.7) & (slope_im3 < 3.3) & (slope_fund > 0.9) & (slope_fund < 1.1)
  let iip3_dbm = (offset_fund - offset_im3)/(slope_im3 - slope_fund)
  print iip3_dbm
else
  echo "slopes far from 1 and 3, the levels are outside the weakly nonlinear range, no figure"
end
.endc
.end

* Whetra input 1 dB compression, stepped tone at 1.8 GHz, best bank code
.include circuit/whetra.spice

.param fc=1.8g pstart=-28 nstep=25 tstep_tone={36/fc}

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
* Open-circuit tone amplitude rises 1 dB every 36 periods, stepping at a zero crossing.
btone rf_tone 0 v = 20*sqrt(1e-3*pow(10, (pstart + min(floor(time/tstep_tone), nstep-1))/10))*sin(2*pi*fc*time)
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
echo "compression at code $&best"

* STEPPED TONE
alter rswp r = 1g
alter rswq r = 1g
alter rswt r = 1m
alter rswl r = 1m
* The step is a fiftieth of a period, which linearize keeps as its grid. At
* tt it moved P1dB by 0.006 dB against a hundredth, in 0.6 of the time.
tran 11.111111p 500n 0 11.111111p
* linearize opens a new plot, so the constants follow it
linearize v(rf_out)
let period = 1/1.8e9
let dwell = 36*period
let steps = 25
let first = -28
let sample = period/50
let phase = 2*pi*1.8e9*time
let vc = v(rf_out)*cos(phase)
let vs = v(rf_out)*sin(phase)

* Fundamental over the last 12 whole periods of each step
let gain_db = vector(25)
let pin_dbm = vector(25)
let k = 0
while k < steps
  let i0 = floor((k*dwell + 24*period)/sample + 0.5)
  let i1 = i0 + 12*50 - 1
  let ac = mean(vc[i0,i1])
  let as = mean(vs[i0,i1])
  let amp = 2*sqrt(ac^2 + as^2)
  let pin_now = first + k
  let gain_now = 10*log10(amp^2/100/1e-3) - pin_now
  let pin_dbm[k] = pin_now
  let gain_db[k] = gain_now
  echo step $&k pin $&pin_now gain $&gain_now
  let k = k + 1
end

* First crossing of the small-signal gain less 1 dB
let target = gain_db[0] - 1
let found = 0
let k = 1
while k < steps
  if found = 0 & gain_db[k] < target
    let found = 1
    let frac = (gain_db[k-1] - target)/(gain_db[k-1] - gain_db[k])
    let p1db_dbm = pin_dbm[k-1] + frac
  end
  let k = k + 1
end
if found = 1
  print p1db_dbm
else
  echo "no 1 dB compression in the stepped range, no figure"
end
.endc
.end

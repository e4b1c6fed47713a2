* Whetra small-signal figures at 1.8 GHz for every bank code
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

* ANTENNA AND LOAD
* One volt of EMF behind 50 ohm, so S21 is twice v(rf_out) and S11 is twice
* v(rf_in) less one. The load is noiseless, and the source is held at 290 K.
* Phases are in degrees, against the source's.
vsrc rf_src 0 dc 0 ac 1
rsrc rf_src rf_in 50
rload rf_out 0 50 noisy=0

xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd 0 vdd 0 whetra

.control
set num_threads=1
* ngspice runs .noise on SPARSE only
option sparse
let source_offset = 16.85 - $temp
alter rsrc dtemp = source_offset
op
let supply = v(vdd)

let code = 0
while code < 16
  alter vb0 dc = supply*(code - 2*floor(code/2))
  alter vb1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = supply*floor(code/8)
  ac lin 1 1.8g 1.8g
  let s21 = db(2*v(rf_out))
  let s11 = db(2*v(rf_in) - 1)
  let tank = mag(v(xdut.drain))
  let s21_phase = 180/pi*ph(2*v(rf_out))
  let s11_phase = 180/pi*ph(2*v(rf_in) - 1)
  set s21_now = $&s21
  set s11_now = $&s11
  set tank_now = $&tank
  set s21_phase_now = $&s21_phase
  set s11_phase_now = $&s11_phase
  destroy
  setplot op1
  noise v(rf_out) vsrc lin 1 1.8g 1.8g 1
  let fnoise = inoise_spectrum^2/(4*1.380649e-23*290*50)
  let source_error = abs(fnoise*onoise_rsrc^2/onoise_spectrum^2 - 1)
  let nf = 10*log10(fnoise)
  set nf_now = $&nf
  set source_error_now = $&source_error
  destroy
  setplot op1
  if $source_error_now > 0.01
    echo "error: the source is not at 290 K in the noise run"
    quit 1
  end
  echo sweep code $&code s21 $s21_now s11 $s11_now nf $nf_now tank $tank_now s21_phase $s21_phase_now s11_phase $s11_phase_now
  let code = code + 1
end
.endc
.end

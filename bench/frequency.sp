* Whetra S21, S11 and noise figure from 1.0 to 2.6 GHz at the best bank code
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
vp1 rf_port 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_port2 0 dc 0 ac 1 portnum 2 z0 50
vsrc rf_src 0 dc 0 ac 1
rsrc rf_src rf_noise 50
rload rf_load 0 50 noisy=0

* Switches pick the port used by each analysis.
rswp rf_port rf_in 1m
rswq rf_port2 rf_out 1m
rswn rf_noise rf_in 1g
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
echo "best_code = $&best"

* S-PARAMETERS
sp lin 33 1.0g 2.6g
set sp_plot = $curplot
let s21_freq = db(s_2_1)
let s11_freq = db(s_1_1)
let freq_sp = real(frequency)

* NOISE
* The source is held at 290 K through dtemp. ngspice 45 reads an instance temp=
* on a resistor 27 K high in .noise, so temp=16.85 is not used.
let source_offset = 16.85 - $temp
alter rsrc dtemp = source_offset
alter rswp r = 1g
alter rswq r = 1g
alter rswn r = 1m
alter rswl r = 1m
* ngspice runs .noise on SPARSE only
option sparse
noise v(rf_out) vsrc lin 33 1.0g 2.6g 1
* The integrated noise is left as the current plot. The spectra are in noise1,
* the only noise run of this deck.
setplot noise1
let fnoise = inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_freq = 10*log10(fnoise)

* Coil and poly resistors must show up as noise sources at every frequency,
* checked as in the noise bench.
let total = onoise_spectrum^2
let source_error = vecmax(abs(fnoise*onoise_rsrc^2/total - 1))
let coils = onoise_r.xdut.xpi.xlpi.r1^2 + onoise_r.xdut.xls.r1^2 + onoise_r.xdut.xld.r1^2
let poly = onoise_r.xdut.xdet.xrsfg.rbody^2 + onoise_r.xdut.xdet.xrsfg.rhead^2
let coil_share = vecmin(100*coils/total)
let poly_share = vecmin(100*poly/total)
echo "lowest coil noise share $&coil_share %, detector gate resistor share $&poly_share %"
let grid_error = vecmax(abs(real(frequency) - {$sp_plot}.freq_sp))
if coil_share > 1 & poly_share > 1e-4 & source_error < 0.01 & grid_error < 1
  let points = length(frequency)
  let index = 0
  while index < points
    let freq_now = real(frequency[index])
    let s21_now = {$sp_plot}.s21_freq[index]
    let s11_now = {$sp_plot}.s11_freq[index]
    let nf_now = nf_freq[index]
    echo "freq $&freq_now s21 $&s21_now s11 $&s11_now nf $&nf_now"
    let index = index + 1
  end
else
  echo "source not at 290 K, a silent coil or poly resistor, or two frequency grids, no figure"
end
.endc
.end

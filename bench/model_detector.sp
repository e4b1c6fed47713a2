* Whetra detector law: det against tank amplitude after the auto-zero
.param tone_freq=1.80037g
* tank amplitude at the auto-zero point, set by the model script (V peak)
.param amp0=0.1
* levels after release, relative to amp0, each held for one dwell
.param dwell=300n
.param t_release=600n
.csparam dwell = {dwell}
.csparam t_rel = {t_release}

* SUPPLY
vdd vdd 0 {vdd}

* TANK
* The tank's DC level is the supply, through the drain coil. Its amplitude
* steps through the levels below, with 1 ns edges.
venv env 0 pwl(0 {amp0}
+ {t_release + 1*dwell} {amp0} {t_release + 1*dwell + 1n} {amp0*1.02}
+ {t_release + 2*dwell} {amp0*1.02} {t_release + 2*dwell + 1n} {amp0*0.98}
+ {t_release + 3*dwell} {amp0*0.98} {t_release + 3*dwell + 1n} {amp0*1.05}
+ {t_release + 4*dwell} {amp0*1.05} {t_release + 4*dwell + 1n} {amp0*0.95}
+ {t_release + 5*dwell} {amp0*0.95} {t_release + 5*dwell + 1n} {amp0})
btank tank_src 0 v = {vdd} + v(env)*sin(6.283185307179586*{tone_freq}*time)
rtank tank_src drain 50

* AUTO-ZERO, RELEASED AT T_RELEASE
voos oos 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 200p} 0)

* BIAS AND ITS OTHER LOADS
* The LNA mirror output feeds the core's mirror diode and the preamp output
* its mirror input, as in the product.
xbias ilna idet ipre vdd 0 bias
xmlna ilna ilna 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=28.29 nf=1 ad=8.204 as=8.204 pd=57.16 ps=57.16
xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DETECTOR, LOADED BY THE TRACK-AND-HOLD
vtrack track 0 {vdd}
xdet drain det oos idet vdd 0 detector
xth det hold_a hold_b track track vdd 0 track_hold

.control
set num_threads=1
save det drain env
let t_stop = t_rel + 6*dwell
tran 40p $&t_stop 0 40p uic

* LEVELS
* det is averaged over the last 60 ns of each dwell, which spans many
* ripple periods. The first and last dwells are both at amp0, so their
* difference is the drift left by the auto-zero release.
let k = 0
while k < 6
  let t_end = t_rel + (k + 1)*dwell
  let t_start = t_end - 60n
  meas tran level avg v(det) from=$&t_start to=$&t_end
  meas tran amplitude avg v(env) from=$&t_start to=$&t_end
  echo level $&k $&amplitude $&level
  let k = k + 1
end
let t_end = t_rel + dwell
let t_start = t_end - 60n
meas tran tank_pp pp v(drain) from=$&t_start to=$&t_end
echo "tank_pp = $&tank_pp"

* ENVELOPE POLE
* from the +5% step, the time det takes to cover 63% of its move
let t_step = t_rel + 3*dwell
let t_start = t_step - 60n
meas tran level_before avg v(det) from=$&t_start to=$&t_step
let t_end = t_step + dwell
let t_start = t_end - 60n
meas tran level_after avg v(det) from=$&t_start to=$&t_end
let target = level_before + 0.632*(level_after - level_before)
meas tran t_63 when v(det)=$&target cross=1 td=$&t_step
let tau_det = t_63 - t_step
echo "tau_det = $&tau_det"
.endc
.end

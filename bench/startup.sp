* Whetra bias start-up on a 1 us and a 100 us supply ramp
.include circuit/whetra.spice

.param ramp=1u

* SUPPLY AND CONTROLS
vsup vsup 0 pwl(0 0 {ramp} {vdd})
rsup vsup vdd 0.2
vclk clk 0 0
vb0 code0 0 0
vb1 code1 0 0
vb2 code2 0 0
vb3 code3 0 0
vta track_a 0 0
vtb track_b 0 0
voos oos 0 0

rin rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd 0 vdd 0 whetra

.control
set num_threads=1

* Threshold is a quarter of the 5.5 mA typical LNA current, drawn through L_d.
tran 2n 3u 0 10n uic
let supply_final = v(vdd)[length(v(vdd))-1]
let vdd95 = 0.95*supply_final
let lna_current = -i(l.xdut.xld.l1)
meas tran t95_fast when v(vdd)=vdd95 rise=1
* A bias stuck at zero never crosses, and a failed measure keeps its preset
let on_fast = -1
meas tran on_fast when lna_current=1.375m rise=1
let start_fast = (on_fast - t95_fast)*1e6
let settled_ma = lna_current[length(lna_current)-1]*1e3
echo "1 us ramp: $&start_fast us, LNA current at 3 us $&settled_ma mA"
let stuck = on_fast lt 0

alterparam ramp=100u
reset
tran 20n 110u 0 50n uic
let supply_final = v(vdd)[length(v(vdd))-1]
let vdd95 = 0.95*supply_final
let lna_current = -i(l.xdut.xld.l1)
meas tran t95_slow when v(vdd)=vdd95 rise=1
let on_slow = -1
meas tran on_slow when lna_current=1.375m rise=1
let start_slow = (on_slow - t95_slow)*1e6
let settled_ma = lna_current[length(lna_current)-1]*1e3
echo "100 us ramp: $&start_slow us, LNA current at 110 us $&settled_ma mA"

if (tran1.stuck gt 0) | (on_slow lt 0)
  echo "the LNA current never reached a quarter of typical, no start-up figure"
else
  let start_us = max(tran1.start_fast, start_slow)
  print start_us
end
.endc
.end

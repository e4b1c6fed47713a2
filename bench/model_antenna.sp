* Whetra transducer gain at 1.8 GHz from a mismatched antenna, every bank code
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
* The antenna is a resistor in series with an inductor or a capacitor that
* gives its reactance at 1.8 GHz. The other reactive part stays in series at
* a negligible value (1 pH or 1 uF), because an extreme one would upset the
* matrix, and the main part makes up for it. The EMF is scaled to the
* available power of 1 V behind 50 ohm, so the gain is S21's equivalent and
* the tank compares with the 50 ohm sweep. 1 Gohm across the capacitor gives
* rf_in a DC path.
vsrc rf_src 0 dc 0 ac 1
lsrc rf_src rf_l 1p
csrc rf_l rf_c 1u
rleak rf_l rf_c 1g
rsrc rf_c rf_in 50
rload rf_out 0 50

xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd 0 vdd 0 whetra

.control
set num_threads=1
* ANTENNA PHASES (degrees) AND THEIR ELEMENTS
compose phases values 0
compose resistances values 50
compose inductances values 7.82e-15
compose capacitances values 1e-6
op
let supply = v(vdd)
let count = length(phases)

let code = 0
while code < 16
  alter vb0 dc = supply*(code - 2*floor(code/2))
  alter vb1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = supply*floor(code/8)
  let index = 0
  while index < count
    let phase = phases[index]
    let resistance = resistances[index]
    let inductance = inductances[index]
    let capacitance = capacitances[index]
    let scale = sqrt(resistance/50)
    set phase_now = $&phase
    set scale_now = $&scale
    alter rsrc = resistance
    alter lsrc = inductance
    alter csrc = capacitance
    ac lin 1 1.8g 1.8g
    let gt = db(2*$scale_now*v(rf_out))
    let tank = $scale_now*mag(v(xdut.drain))
    set gt_now = $&gt
    set tank_now = $&tank
    destroy
    setplot op1
    echo antenna code $&code phase $phase_now gt $gt_now tank $tank_now
    let index = index + 1
  end
  let code = code + 1
end
.endc
.end

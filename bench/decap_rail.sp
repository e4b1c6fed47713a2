* Whetra decap: rail impedance in the package, capacitance and leg resistance

* PACKAGE
* Each supply pin carries 1 nH and 0.1 ohm of bond wire to the board.
vboard board_vdd 0 {vdd}
lvdd board_vdd vdd_wire 1n
rvdd vdd_wire vdd 0.1
lvss vss vss_wire 1n
rvss vss_wire 0 0.1

* AC current between the on-chip rails, so v(vdd, vss) is the rail impedance
irail vss vdd dc 0 ac 1
xpkg vdd vss decap

* BLOCK ALONE
* Driven straight from an AC source, for its capacitance and series resistance
vblock block 0 dc {vdd} ac 1
xalone block 0 decap

* LEG NOISE
* The block biased through a noiseless 1 Mohm, against an ideal 7 ohm resistor
* at the same temperature. Above a few MHz the open block's noise is that of
* its leg alone.
vquiet quiet_supply 0 dc {vdd} ac 1
rbias quiet_supply quiet 1meg noisy=0
xquiet quiet 0 decap
vref ref_supply 0 dc 0 ac 1
rref ref_supply ref 7
cref ref 0 1f

.control
set num_threads=1
op

* RAIL
ac dec 400 0.1g 6g
let z = mag(v(vdd) - v(vss))
let z_peak_ohm = vecmax(z)
let index = 0
let peak_index = 0
while index < length(z)
  if z[index] >= z_peak_ohm
    let peak_index = index
  end
  let index = index + 1
end
let f_peak_ghz = real(frequency[peak_index])/1e9
print z_peak_ohm f_peak_ghz

* CAPACITANCE AND LEG
* C from the block's admittance at 10 MHz, and the leg from its real impedance
* at 0.6 GHz, the rail's resonance.
ac lin 1 10meg 10meg
let y_low = -i(vblock)
let c_pf = imag(y_low)/(2*pi*1e7)*1e12
print c_pf
ac lin 1 0.6g 0.6g
let r_leg_ohm = real(1/(-i(vblock)))
print r_leg_ohm
set r_leg = $&r_leg_ohm

* NOISE
* Noise density over resistance, the block's leg against the reference. The
* ratio is 1 when the leg's model is a noisy resistor at the circuit's
* temperature.
noise v(quiet) vquiet lin 1 0.6g 0.6g
let leg_density = onoise_spectrum^2
set leg_density = $&leg_density
noise v(ref) vref lin 1 0.6g 0.6g
let ref_density = onoise_spectrum^2
let leg_noise_ratio = ($leg_density/$r_leg)/(ref_density/7)
print leg_noise_ratio
.endc
.end

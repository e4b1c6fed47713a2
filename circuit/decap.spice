.subckt decap vdd vss

* UNITS
* Eight rows of 5.6 pF, each behind its own share of the damping leg.
xu1 vdd vss decap_unit
xu2 vdd vss decap_unit
xu3 vdd vss decap_unit
xu4 vdd vss decap_unit
xu5 vdd vss decap_unit
xu6 vdd vss decap_unit
xu7 vdd vss decap_unit
xu8 vdd vss decap_unit
.ends decap

.subckt decap_unit vdd vss
* NMOS in inversion, gate on the leg and source, drain and body on vss. The
* gate sees the whole supply, up to 1.98 V at ff_cold. This is the same stress
* as the bank switches' gates, and 30 mV above the 1.95 V to which the kit
* states its 1.8 V models valid.
* L = 2 um keeps the channel's own series resistance near 0.2 ohm for the
* whole block. Fingers of 8 um, contacted at one end, add about the same from
* the gate poly. The model sees neither.
xm vss gate vss vss sky130_fd_pr__nfet_01v8 l=2 w=352 nf=44 ad=51.04 as=53.36 pd=364.76 ps=381.34  ; 704 um^2, 5.6 pF at tt

* Local interconnect rather than poly, because a poly leg of a few ohms would
* be mostly its contacts and unmarked end poly, which the kit's model leaves
* out. With temperature the leg moves from 0.75 (ff_cold) to 1.27 (ss_hot) of
* typical, so 7 ohm at tt sits near the middle of 5 to 10 ohm. The kit's li
* model gives its reference temperature as tref, which ngspice ignores, so the
* sheet is taken at 27 C rather than 30 C (0.2% low).
rleg vdd gate sky130_fd_pr__res_generic_l1 w=2.4 l=11  ; 56 ohm, 7 ohm for the eight units
.ends decap_unit

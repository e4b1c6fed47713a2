* Residual offset of the decision chain, trim search on the tone step
.param amp=0.2 ftone=1.80037g rtank=300 ibias=20u delta=0
.options reltol=1e-4 vntol=1e-7 method=gear

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
iidet vdd idet {ibias}
iipre vdd ipre {ibias}

* TANK STAND-IN
* About the tank amplitude at tt. The tone ramps in over 50 ns, as a tank
* would during the product's much longer reset, and steps by delta at the code
* change of the first edge after reset.
vk k 0 pwl(0 0 50n 1 150.3n 1 151.3n {1+delta})
btank tank 0 v = {vdd} + {amp}*v(k)*sin(6.283185307*{ftone}*time)
rtank tank drain {rtank}
ctank drain 0 20f

* LOGIC STAND-IN
* Reset holds offset storage with both capacitors tracking. At the first edge
* (150 ns) oos falls and A holds, B tracks two cycles and holds at the third
* edge (250 ns), and the latch fires on the falling edge 25 ns later.
vclk clkr 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 24.9n 50n)
voos oosr 0 pwl(0 {vdd} 150.3n {vdd} 150.4n 0)
vta tar 0 pwl(0 {vdd} 150.3n {vdd} 150.4n 0)
vtb tbr 0 pwl(0 {vdd} 250.3n {vdd} 250.4n 0)
xbc1 clkr vss vss vdd vdd clkm sky130_fd_sc_hd__inv_1
xbc2 clkm vss vss vdd vdd clk sky130_fd_sc_hd__inv_1
xbo1 oosr vss vss vdd vdd oosm sky130_fd_sc_hd__inv_1
xbo2 oosm vss vss vdd vdd oos sky130_fd_sc_hd__inv_1
xba1 tar vss vss vdd vdd tam sky130_fd_sc_hd__inv_1
xba2 tam vss vss vdd vdd track_a sky130_fd_sc_hd__inv_1
xbb1 tbr vss vss vdd vdd tbm sky130_fd_sc_hd__inv_1
xbb2 tbm vss vss vdd vdd track_b sky130_fd_sc_hd__inv_1

* CHAIN
xdet drain det oos idet vdd vss detector
xth det hold_a hold_b track_a track_b vdd vss track_hold
xpre hold_a hold_b out_p out_n oos ipre vdd vss preamp
xlat out_p out_n clk cmp vdd vss latch
cdet det vss 5f   $ wire estimate
cout cmp vss 5f   $ logic input

.control
set num_threads=1
save v(det) v(hold_a) v(hold_b) v(out_p) v(out_n) v(cmp)

* NO STEP
tran 30p 275n 0 30p
meas tran det_a avg v(det) from=149n to=150n
meas tran det_b avg v(det) from=249n to=250n
meas tran hold_a avg v(hold_a) from=272n to=274n
meas tran hold_b avg v(hold_b) from=272n to=274n
meas tran out_p avg v(out_p) from=272n to=274n
meas tran out_n avg v(out_n) from=272n to=274n
let value = det_b-det_a
set diff0 = "$&value"
let value = hold_b-hold_a
set held0 = "$&value"
let value = out_p-out_n
set out0 = "$&value"
set level = "$&det_a"

* STEP OF 0.01 DB
alterparam delta = 0.00115
reset
tran 30p 275n 0 30p
meas tran det_a avg v(det) from=149n to=150n
meas tran det_b avg v(det) from=249n to=250n
meas tran hold_a avg v(hold_a) from=272n to=274n
meas tran hold_b avg v(hold_b) from=272n to=274n
meas tran out_p avg v(out_p) from=272n to=274n
meas tran out_n avg v(out_n) from=272n to=274n
let value = det_b-det_a
set diff1 = "$&value"
let value = hold_b-hold_a
set held1 = "$&value"
let value = out_p-out_n
set out1 = "$&value"

* TRIM SEARCH
* Bisection on the tone step around the preamp's own zero crossing, over 32
* cells that span about 2 mV at det either side, about ten latch offsets over
* the preamp gain, so a cell is about 0.1 mV. The latch offset puts the trip
* point in the middle 16 cells in nearly every sample, so those are searched
* first, and an end cell of theirs sends the search on into the outer cells
* on its side. The cell found is the one that a bisection of all 32 finds.
* The search runs end at 300 ns, the rising edge at which the logic reads cmp.
let value = -($out0)*0.00115/(($out1)-($out0))
set center = "$&value"
set cell = 1.875e-5
set first = 8
set last = 24
set widened = 0
repeat 8
  let width = $last - $first
  if width gt 1
    let value = floor(($first + $last)/2)
    set middle = "$&value"
    let value = ($center) - 3e-4 + $middle*$cell
    alterparam delta = $&value
    reset
    tran 30p 300n 0 30p
    let cmp_wave = v(cmp)
    let cmp_last = cmp_wave[length(cmp_wave)-1]
    if cmp_last gt 0.9
      set first = "$middle"
    else
      set last = "$middle"
    end
  end
  let width = $last - $first
  let edge = $first
  if (width le 1) & ($widened eq 0)
    set widened = 1
    if edge eq 8
      set first = 0
      set last = 9
    end
    if edge eq 23
      set last = 32
    end
  end
end

* RESULTS
* A trip point in an end cell may lie outside the cells
let trip = ($center) - 3e-4 + ($first + 0.5)*$cell
let edge = $first
let offset_mv = 1000*(($diff0)+(($diff1)-($diff0))*trip/0.00115)
let step_mv = 1000*(($diff1)-($diff0))
let held_step_mv = 1000*(($held1)-($held0))
let systematic_mv = 1000*($diff0)
let th_error_mv = 1000*(($held0)-($diff0))
let preamp_gain = -(($out1)-($out0))/(($held1)-($held0))
let det_level = $level
if (edge eq 0) | (edge eq 31)
  echo "trip point outside the search window, no offset figure"
else
  echo "offset_mv = $&offset_mv"
end
echo "step_mv = $&step_mv"
echo "held_step_mv = $&held_step_mv"
echo "systematic_mv = $&systematic_mv"
echo "th_error_mv = $&th_error_mv"
echo "preamp_gain = $&preamp_gain"
echo "det_level = $&det_level"
.endc
.end

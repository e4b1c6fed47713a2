* Whetra bank: capacitance and Q at 1.8 GHz over the 16 codes

* SUPPLY AND CODE
vdd vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* node driven against vss, admittance from its current
vnode node 0 dc 0 ac 1
xbank node b0 b1 b2 b3 vdd 0 bank

.control
set num_threads=1
op
let supply = v(vdd)
let c_code = vector(16)
let q_code = vector(16)
let code = 0
while code < 16
  alter vb0 dc = supply*(code - 2*floor(code/2))
  alter vb1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = supply*floor(code/8)
  ac lin 1 1.8g 1.8g
  let y = -i(vnode)
  let tmp = imag(y)/(2*pi*real(frequency))
  set c_now = $&tmp
  let tmp = imag(y)/real(y)
  set q_now = $&tmp
  destroy
  setplot op1
  let c_code[code] = $c_now
  let q_code[code] = $q_now
  echo code $&code c $c_now q $q_now
  let code = code + 1
end

* STEPS
let step_mean = (c_code[15] - c_code[0])/15
let step_min = c_code[1] - c_code[0]
let step_max = step_min
let code = 2
while code < 16
  let step = c_code[code] - c_code[code - 1]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end
let step_ratio = step_min/step_mean
let step_min_ff = step_min*1e15
let step_max_ff = step_max*1e15
echo "step_ratio = $&step_ratio"
echo "step_min_ff = $&step_min_ff"
echo "step_max_ff = $&step_max_ff"

* UNIT FIGURES FOR THE PI SYNTHESIS
* An off unit is the MIM in series with the switch's residue, so the residue
* follows from the all-on and all-off capacitances.
let unit_on = c_code[15]/15
let unit_off = c_code[0]/15
let unit_mim_ff = unit_on*1e15
let unit_cj_ff = unit_off*unit_on/(unit_on - unit_off)*1e15
let unit_q_on = q_code[15]
let unit_q_off = q_code[0]
echo "unit_mim_ff = $&unit_mim_ff"
echo "unit_cj_ff = $&unit_cj_ff"
echo "unit_q_on = $&unit_q_on"
echo "unit_q_off = $&unit_q_off"
.endc
.end

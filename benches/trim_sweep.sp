trim_dac code sweep, balance of the chip_buffer trip at each code

* supplies and reference
vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias tail_bias dac_bias vdd vdd 0 bias

* inputs at dark V*, through the tia output resistance
.param vcm=0.8 vdiff=0
vcm cm 0 {vcm}
vd diff 0 {vdiff}
ep dp cm diff 0 0.5
en dn cm diff 0 -0.5
rsp dp inp 680
rsn dn inn 680

* trim bits through the logic output impedance
vt5 b5 0 0
vt4 b4 0 0
vt3 b3 0 0
vt2 b2 0 0
vt1 b1 0 0
vt0 b0 0 0
rt5 b5 t5 50
rt4 b4 t4 50
rt3 b3 t3 50
rt2 b2 t2 50
rt1 b1 t1 50
rt0 b0 t0 50

xamp inp inn out mir tail_bias vdd 0 post_amp
xdac t5 t4 t3 t2 t1 t0 mir out dac_bias vdd 0 trim_dac
xbuf out vdd vdd dec chips vdd 0 chip_buffer
cload chips 0 50f

.control
op
let supply = v(vdd)
setplot const
let high = op1.supply
let half = high / 2
let balance = vector(64) * 0
let code = 0

* balance input of every code, coarse then fine
while code < 64
  let rest = code
  let bit = floor(rest / 32)
  let level = bit * high
  alter vt5 dc = $&level
  let rest = rest - 32 * bit
  let bit = floor(rest / 16)
  let level = bit * high
  alter vt4 dc = $&level
  let rest = rest - 16 * bit
  let bit = floor(rest / 8)
  let level = bit * high
  alter vt3 dc = $&level
  let rest = rest - 8 * bit
  let bit = floor(rest / 4)
  let level = bit * high
  alter vt2 dc = $&level
  let rest = rest - 4 * bit
  let bit = floor(rest / 2)
  let level = bit * high
  alter vt1 dc = $&level
  let rest = rest - 2 * bit
  let level = rest * high
  alter vt0 dc = $&level

  dc vd -0.045 0.045 0.001
  meas dc coarse when v(xbuf.n1)=half
  let lo = coarse - 0.0012
  let hi = coarse + 0.0012
  dc vd $&lo $&hi 0.00002
  meas dc trip when v(xbuf.n1)=half
  let balance[code] = trip
  let shown = trip * 1000
  echo code $&code balance_mv $&shown
  let code = code + 1
end

* reach each way from the reset code, steps and their sign
let range_low = (balance[32] - balance[0]) * 1000
let range_high = (balance[63] - balance[32]) * 1000
let step_max = 0
let wrong = 0
let code = 1
while code < 64
  let step = (balance[code] - balance[code - 1]) * 1000
  if abs(step) > step_max
    let step_max = abs(step)
  end
  if step < 0
    let wrong = wrong + 1
  end
  let code = code + 1
end

echo range_low_mv = $&range_low
echo range_high_mv = $&range_high
echo step_max_mv = $&step_max
echo nonmonotonic_steps = $&wrong
.endc
.end

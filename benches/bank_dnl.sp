switched bank, differential capacitance at 6.4 GHz over the 16 codes
.param code=0
vdd vdd 0 {vdd}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*floor(code/8)}

* tank nodes held at the supply, driven in antiphase
vp outp 0 dc {vdd} ac 0.5
vn outn 0 dc {vdd} ac 0.5 180
xdut outp outn b0 b1 b2 b3 vdd 0 cap_bank

.control
set num_threads=1
let omega = 2 * pi * 6.4e9
let capacitance = vector(16) * 0
let failures = 0
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 1 6.4g 6.4g
  let value = -imag(i(vp)) / const.omega
  if value > 0
    let const.capacitance[code] = value
  else
    let const.failures = const.failures + 1
  end
  destroy all
  let code = code + 1
end

* no figures when a code gave no capacitance
if failures > 0
  echo "meas_failures = $&failures"
  quit 1
end

let mean_step = (capacitance[15] - capacitance[0]) / 15
let dnl = 0
let code = 0
while code < 15
  let deviation = abs(capacitance[code + 1] - capacitance[code] - mean_step) / mean_step
  let dnl = max(dnl, deviation)
  let code = code + 1
end
let c_min_ff = capacitance[0] * 1e15
let c_max_ff = capacitance[15] * 1e15
let mean_step_ff = mean_step * 1e15
echo "c_code0_ff = $&c_min_ff"
echo "c_code15_ff = $&c_max_ff"
echo "mean_step_ff = $&mean_step_ff"
echo "dnl_lsb = $&dnl"

let step_b0_ff = (capacitance[1] - capacitance[0]) * 1e15
let step_b1_ff = (capacitance[2] - capacitance[0]) * 1e15
let step_b2_ff = (capacitance[4] - capacitance[0]) * 1e15
let step_b3_ff = (capacitance[8] - capacitance[0]) * 1e15
echo "step_b0_ff = $&step_b0_ff"
echo "step_b1_ff = $&step_b1_ff"
echo "step_b2_ff = $&step_b2_ff"
echo "step_b3_ff = $&step_b3_ff"
.endc
.end

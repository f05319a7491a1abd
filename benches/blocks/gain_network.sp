gain_network block bench: feedback ratio of both legs at every trim code
.include ../../spice/gain_network.spice

.param vdd=1.8
.param vref=0.9
.param vcm=0

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* trim word from the swept code
vcode code 0 0
bg0 g0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bg1 g1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bg2 g2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bg3 g3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bg4 g4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

* closed-loop node voltages at zero differential input
* the amplifier inputs are forced to their virtual-ground value, so the current of every
* source gives one resistor on its own
vsense_n sense_n 0 {vcm}
vsense_p sense_p 0 {vcm}
vinm inm 0 {(20 * vcm + vref) / 21}
vinp inp 0 {(20 * vcm + vref) / 21}
vout out 0 {vref}
vvref vref 0 {vref}

xdut vdd 0 sense_p sense_n inp inm out vref g0 g1 g2 g3 g4 gain_network

.control
set num_threads=1
save v(inm) v(inp) v(out) v(vref) v(sense_n) v(sense_p)
save i(vout) i(vvref) i(vsense_n) i(vsense_p)
save v(xdut.tap_a1) v(xdut.tap_a2) v(xdut.tap_a3) v(xdut.tap_a4) v(xdut.tap_a5)
save v(xdut.tap_b1) v(xdut.tap_b2) v(xdut.tap_b3) v(xdut.tap_b4) v(xdut.tap_b5)

* ratio at every code, common mode 0 V
dc vcode 0 31 1
let ratio_a = ((v(out) - v(inm)) / i(vout)) / ((v(sense_n) - v(inm)) / i(vsense_n))
let ratio_b = ((v(vref) - v(inp)) / i(vvref)) / ((v(sense_p) - v(inp)) / i(vsense_p))
let ratio = (ratio_a + ratio_b) / 2
let k = 0
while k < 32
  let ratio_code$&k = ratio[k]
  print ratio_code$&k
  let k = k + 1
end

* steps against the middle of the range
let middle_a = (ratio_a[15] + ratio_a[16]) / 2
let middle_b = (ratio_b[15] + ratio_b[16]) / 2
let step_a = 100 * (ratio_a[1,31] - ratio_a[0,30]) / middle_a
let step_b = 100 * (ratio_b[1,31] - ratio_b[0,30]) / middle_b
let step_min_pct = vecmin(step_a)
let step_max_pct = vecmax(step_a)
if vecmin(step_b) < step_min_pct
  let step_min_pct = vecmin(step_b)
end
if vecmax(step_b) > step_max_pct
  let step_max_pct = vecmax(step_b)
end
print step_min_pct step_max_pct

* leg mismatch, signed at the middle code 16 and largest over all codes
let mismatch = 100 * (ratio_a / ratio_b - 1)
let leg_mismatch_pct = mismatch[16]
let leg_mismatch_max_pct = vecmax(abs(mismatch))
print leg_mismatch_pct leg_mismatch_max_pct

* closed switches from code 0 against the open segments of code 31
* a closed switch is in parallel with its own segment, which is taken out here
let low_a = v(inm)
let low_b = v(inp)
let switch_max = 0
let current_a = -i(vout)
let current_b = -i(vvref)
let k = 1
while k < 6
  let high_a = v(xdut.tap_a$&k)
  let high_b = v(xdut.tap_b$&k)
  let segment_a = (high_a[31] - low_a[31]) / current_a[31]
  let segment_b = (high_b[31] - low_b[31]) / current_b[31]
  let closed_a = (high_a[0] - low_a[0]) / current_a[0]
  let closed_b = (high_b[0] - low_b[0]) / current_b[0]
  let switch_a = 1 / (1 / closed_a - 1 / segment_a)
  let switch_b = 1 / (1 / closed_b - 1 / segment_b)
  if switch_a > switch_max
    let switch_max = switch_a
  end
  if switch_b > switch_max
    let switch_max = switch_b
  end
  let low_a = high_a
  let low_b = high_b
  let k = k + 1
end
let ratio_low_cm = ratio

* same sweep at 0.3 V common mode, where the switches have the least gate drive
alter vsense_n dc = 0.3
alter vsense_p dc = 0.3
alter vinm dc = 0.32857142857
alter vinp dc = 0.32857142857
dc vcode 0 31 1
let ratio_a = ((v(out) - v(inm)) / i(vout)) / ((v(sense_n) - v(inm)) / i(vsense_n))
let ratio_b = ((v(vref) - v(inp)) / i(vvref)) / ((v(sense_p) - v(inp)) / i(vsense_p))
let ratio = (ratio_a + ratio_b) / 2
let cm_shift_pct = vecmax(abs(100 * (ratio / dc1.ratio_low_cm - 1)))
let switch_max = dc1.switch_max
let low_a = v(inm)
let low_b = v(inp)
let current_a = -i(vout)
let current_b = -i(vvref)
let k = 1
while k < 6
  let high_a = v(xdut.tap_a$&k)
  let high_b = v(xdut.tap_b$&k)
  let segment_a = (high_a[31] - low_a[31]) / current_a[31]
  let segment_b = (high_b[31] - low_b[31]) / current_b[31]
  let closed_a = (high_a[0] - low_a[0]) / current_a[0]
  let closed_b = (high_b[0] - low_b[0]) / current_b[0]
  let switch_a = 1 / (1 / closed_a - 1 / segment_a)
  let switch_b = 1 / (1 / closed_b - 1 / segment_b)
  if switch_a > switch_max
    let switch_max = switch_a
  end
  if switch_b > switch_max
    let switch_max = switch_b
  end
  let low_a = high_a
  let low_b = high_b
  let k = k + 1
end
let switch_ohm_max = switch_max
print cm_shift_pct switch_ohm_max
.endc

.end

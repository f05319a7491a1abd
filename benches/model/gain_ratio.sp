model gain ratio: the gain network around an ideal amplifier at every code
.include ../../spice/gain_network.spice
.param vdd=1.8 vcm=0 code=16

* supply, reference and code
vsup vdd 0 {vdd}
vvref vref 0 0.9
vg0 g0 0 {vdd*(code-2*floor(code/2))}
vg1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vg2 g2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vg3 g3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vg4 g4 0 {vdd*floor(code/16)}

* inputs about the common mode, ammeter on the input resistor of leg a
vdiff diff 0 0 ac 1
esense_p sense_p 0 value={vcm} + v(diff)/2
esense_n sense_n_source 0 value={vcm} - v(diff)/2
vam_n sense_n_source sense_n 0

xgain vdd 0 sense_p sense_n inp inm out vref g0 g1 g2 g3 g4 gain_network
eamp out 0 inp inm 1e7

.control
set num_threads=1
op
let r1_ohm = (v(sense_n) - v(inm))/i(vam_n)
echo "r1_ohm = $&r1_ohm"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  dc vdiff -25m 25m 50m
  let ratio = (v(out)[1] - v(out)[0])/0.05
  echo "ratio_$code = $&ratio"
end

* phase of the network at the middle code, from the strips' capacitance
alterparam code = 16
reset
ac lin 1 100k 100k
let network_phase = cph(v(out)/v(diff))
echo "network_phase_100k = $&network_phase"
.endc
.end

opamp: loop gain of the drawn amplifier in the gain network's feedback into the load, choppers static
.include ../spice/opamp.spice
.include ../spice/gain_network.spice
.include ../spice/bias.spice
.include ../spice/clock_driver.spice
.param vdd=1.8 vcm=0 code=16 rsense=10m

* supply through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* sense resistor, wiring, reference, bias and the middle code
vcm rail_n 0 {vcm}
rsense rail_p rail_n {rsense}
rwire_p rail_p sense_p 2
rwire_n rail_n sense_n 2
vvref vref_source 0 0.9
rvref vref_source vref 10
ibias vdd ibias 10u
rbias vdd ibias 10meg
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}
vclock clk_source 0 0
rclk clk_source clk 1k
xbias vdd 0 ibias ib_aux ib_int ib_cor ib_main bias
xclock vdd 0 clk ph phb clock_driver

* the drawn amplifier closed by the kit resistors of the gain network, probe at its output
xgain vdd 0 sense_p sense_n inp inm out vref g0 g1 g2 g3 g4 gain_network
xop vdd 0 ib_aux ib_int ib_cor ib_main ph phb inp inm amp_out aux_cm aux_cm int_cm int_cm opamp
vt_main amp_out out dc 0 ac 0
it_main 0 out dc 0 ac 0

* adc input
rload out 0 20k
cload out 0 20p

* loop gain by the method of Tian, a margin only for a loop that is negative feedback at 10 hz
.control
set num_threads=1
alter vt_main acmag=1
ac dec 20 10 1g
let tv = -v(amp_out)/v(out)
alter vt_main acmag=0
alter it_main acmag=1
ac dec 20 10 1g
let ti = -i(vt_main)/(i(vt_main)+1)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover when loop_db=0
meas ac phase find loop_deg when loop_db=0
meas ac dc_deg find loop_deg at=10
let phase_margin = phase + 180
if dc_deg gt 0 or dc_deg le -180
  echo "loop: phase at 10 Hz outside -180 to 0 degrees, so the loop is not negative feedback and has no phase margin"
else
  echo "phase_margin_deg = $&phase_margin"
end
.endc
.end

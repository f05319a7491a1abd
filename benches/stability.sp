stability: loop gain of the channel and of both common-mode loops, choppers static
.include ../spice/opamp.spice
.param vdd=1.8 vcm=0 code=16 rsense=10m

* supply through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* sense resistor, wiring, reference, bias and code, as the chip drives the channel
vcm rail_n 0 {vcm}
rsense rail_p rail_n {rsense}
rwire_p rail_p sense_p 2
rwire_n rail_n sense_n 2
vvref vref_source 0 0.9
rvref vref_source vref 10
ibias vdd ibias 10u
rbias vdd ibias 10meg
vg0 g0 0 {vdd*(code-2*floor(code/2))}
vg1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vg2 g2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vg3 g3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vg4 g4 0 {vdd*floor(code/16)}
vclock clk_source 0 0
rclk clk_source clk 1k

* the channel as in saar_sense, with a probe in each loop
xbias vdd 0 ibias ib_aux ib_int ib_cor ib_main bias
xclock vdd 0 clk ph phb clock_driver
xgain vdd 0 sense_p sense_n inp inm out vref g0 g1 g2 g3 g4 gain_network
xop vdd 0 ib_aux ib_int ib_cor ib_main ph phb inp inm amp_out aux_cmo aux_cmi int_cmo int_cmi opamp
vt_main amp_out out dc 0 ac 0
it_main 0 out dc 0 ac 0
vt_aux aux_cmo aux_cmi dc 0 ac 0
it_aux 0 aux_cmi dc 0 ac 0
vt_int int_cmo int_cmi dc 0 ac 0
it_int 0 int_cmi dc 0 ac 0

* adc input and wiring
rload out 0 20k
cload out 0 20p

* each loop by the method of Tian: a voltage and then a current injection at the break
* a margin is printed only for a loop whose phase at 10 hz is that of negative feedback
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
meas ac main_crossover when loop_db=0
meas ac main_phase find loop_deg when loop_db=0
meas ac main_dc_db find loop_db at=10
meas ac main_dc_deg find loop_deg at=10
let phase_margin = main_phase + 180
if main_dc_deg gt 0 or main_dc_deg le -180
  echo "main loop: phase at 10 Hz outside -180 to 0 degrees, so the loop is not negative feedback and has no phase margin"
else
  echo "phase_margin_deg = $&phase_margin"
end
alter it_main acmag=0

alter vt_aux acmag=1
ac dec 20 10 1g
let tv = -v(aux_cmo)/v(aux_cmi)
alter vt_aux acmag=0
alter it_aux acmag=1
ac dec 20 10 1g
let ti = -i(vt_aux)/(i(vt_aux)+1)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac aux_crossover when loop_db=0
meas ac aux_phase find loop_deg when loop_db=0
meas ac aux_dc_db find loop_db at=10
meas ac aux_dc_deg find loop_deg at=10
let aux_margin = aux_phase + 180
if aux_dc_deg gt 0 or aux_dc_deg le -180
  echo "aux loop: phase at 10 Hz outside -180 to 0 degrees, so the loop is not negative feedback and has no phase margin"
else
  echo "aux_cmfb_pm_deg = $&aux_margin"
end
alter it_aux acmag=0

alter vt_int acmag=1
ac dec 20 10 1g
let tv = -v(int_cmo)/v(int_cmi)
alter vt_int acmag=0
alter it_int acmag=1
ac dec 20 10 1g
let ti = -i(vt_int)/(i(vt_int)+1)
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac int_crossover when loop_db=0
meas ac int_phase find loop_deg when loop_db=0
meas ac int_dc_db find loop_db at=10
meas ac int_dc_deg find loop_deg at=10
let int_margin = int_phase + 180
if int_dc_deg gt 0 or int_dc_deg le -180
  echo "int loop: phase at 10 Hz outside -180 to 0 degrees, so the loop is not negative feedback and has no phase margin"
else
  echo "integrator_cmfb_pm_deg = $&int_margin"
end
.endc
.end

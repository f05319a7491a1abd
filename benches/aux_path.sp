aux_path: common-mode loops of the drawn auxiliary path alone, choppers static
.include ../spice/aux_path.spice
.include ../spice/bias.spice
.include ../spice/clock_driver.spice
.include ../spice/correction_stage.spice
.param vdd=1.8 vcm=0

* supply through 1 ohm, bias as in the channel
vsup vsup 0 {vdd}
rsup vsup vdd 1
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd 0 ibias ib_aux ib_int ib_cor ib_main bias

* clock held low through 1 kohm
vclock clk_source 0 0
rclk clk_source clk 1k
xclock vdd 0 clk ph phb clock_driver

* inputs at the amplifier common mode, from the source impedance of the gain network
vin in_source 0 {(20*vcm+0.9)/21}
rin_p in_source inp 9.5k
rin_n in_source inn 9.5k

* the path, with a probe in each common-mode loop
xpath vdd 0 ib_aux ib_int ph phb inp inn int_inp int_inn int_outp int_outn aux_cmo aux_cmi int_cmo int_cmi aux_path
vt_aux aux_cmo aux_cmi dc 0 ac 0
it_aux 0 aux_cmi dc 0 ac 0
vt_int int_cmo int_cmi dc 0 ac 0
it_int 0 int_cmi dc 0 ac 0

* loads: correction pair into the folding nodes, nested miller capacitor and its twin
xcor vdd 0 ib_cor int_outp int_outn fold_a fold_b correction_stage
vfold_a fold_a 0 0.2
vfold_b fold_b 0 0.2
xcm2a int_inn out_quiet sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcm2b int_inp 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vout out_quiet 0 0.9

.control
set num_threads=1

alter vt_aux acmag=1
ac dec 20 10 1g
let tv = -v(aux_cmo)/v(aux_cmi)
alter vt_aux acmag=0
alter it_aux acmag=1
ac dec 20 10 1g
let ti = -i(vt_aux)/(i(vt_aux)+1)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac aux_crossover when loop_db=0
meas ac aux_phase find loop_deg when loop_db=0
meas ac aux_dc_db find loop_db at=10
let aux_margin = aux_phase + 180
echo "aux_cmfb_pm_deg = $&aux_margin"
alter it_aux acmag=0

alter vt_int acmag=1
ac dec 20 10 1g
let tv = -v(int_cmo)/v(int_cmi)
alter vt_int acmag=0
alter it_int acmag=1
ac dec 20 10 1g
let ti = -i(vt_int)/(i(vt_int)+1)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac int_crossover when loop_db=0
meas ac int_phase find loop_deg when loop_db=0
meas ac int_dc_db find loop_db at=10
let int_margin = int_phase + 180
echo "integrator_cmfb_pm_deg = $&int_margin"
.endc
.end

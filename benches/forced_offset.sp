forced_offset: offset with a dc offset forced into the main path, chopping on, quiet supply
.include ../spice/aux_path.spice
.param vdd=1.8 vcm=0 code=16 rsense=10m
.param force=15m
.param clock_static=0
.param period=500n edge=2n
.param v3p_start=0.5 v3n_start=0.5 xp_start=0.6 xn_start=0.6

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

* zero input, clock with half a period less one edge high, through 1 kohm
isense 0 rail_p 0
vclock clk_source 0 pulse({vdd*clock_static} {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 1k

* the channel as in saar_sense
xbias vdd 0 ibias ib_aux ib_int ib_cor ib_main bias
xclock vdd 0 clk ph phb clock_driver
xgain vdd 0 sense_p sense_n inp inm out vref g0 g1 g2 g3 g4 gain_network
cw_inp inp 0 20f
cw_inm inm 0 20f
cw_ph ph 0 50f
cw_phb phb 0 50f
cw_out out 0 30f

* the opamp as in opamp, the forced offset in series with the gate of one main-path input device
xpath vdd 0 ib_aux ib_int ph phb inp inm int_inp int_inn int_outp int_outn aux_cm aux_cm int_cm int_cm aux_path
xcor vdd 0 ib_cor int_outp int_outn fold_a fold_b correction_stage
vforce main_inp inp {force}
xmain vdd 0 ib_main main_inp inm fold_a fold_b gp gn main_stage
xout vdd 0 gp gn out int_inn int_inp output_stage
cw_op_inp inp 0 10f
cw_op_inn inm 0 10f
cw_int_inp int_inp 0 5f
cw_int_inn int_inn 0 5f
cw_int_outp int_outp 0 10f
cw_int_outn int_outn 0 10f
cw_fold_a fold_a 0 10f
cw_fold_b fold_b 0 10f
cw_gp gp 0 10f
cw_gn gn 0 10f

* adc input and wiring
rload out 0 20k
cload out 0 20p

* integrator outputs and inputs held at the mean of the two static states
.ic v(int_outp)={v3p_start} v(int_outn)={v3n_start} v(int_inp)={xp_start} v(int_inn)={xn_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let a_p = v(int_outp)
let a_n = v(int_outn)
let x_p = v(int_inp)
let x_n = v(int_inn)
alterparam clock_static=1
reset
op
let mean_p = (op1.a_p + v(int_outp)) / 2
let mean_n = (op1.a_n + v(int_outn)) / 2
let mean_xp = (op1.x_p + v(int_inp)) / 2
let mean_xn = (op1.x_n + v(int_inn)) / 2
alterparam clock_static=0
alterparam v3p_start=$&mean_p
alterparam v3n_start=$&mean_n
alterparam xp_start=$&mean_xp
alterparam xn_start=$&mean_xn
reset
save v(out) v(vref) v(int_outp) v(int_outn)
tran 1n 24u 0 20n
wrdata forced_offset.dat v(out) v(vref) v(int_outp) v(int_outn)
.endc
.end

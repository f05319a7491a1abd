forced_offset: offset with a dc offset forced into the main path, chopping on, quiet supply
.include ../spice/saar_sense.spice
.include channel.spice
.param vdd=1.8
.param force=15m
.param clock_static=0
.param period=500n edge=2n
.param v3p_start=0.5 v3n_start=0.5 xp_start=0.6 xn_start=0.6

* supply through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* zero input, clock with half a period less one edge high
isense 0 rail_p 0
vclock clk_source 0 pulse({vdd*clock_static} {vdd} 0 {edge} {edge} {period/2-edge} {period})

* the force: the drawn amplifier has no node between its input pin and the gate, so two replicas of the
* main input pair and its tail read the amplifier inputs, one with the force in series with the gate on inp,
* and their difference is injected into the folding nodes
einp rep_inp 0 xdut.inp 0 1
einm rep_inm 0 xdut.inm 0 1
vforce rep_inp_forced rep_inp {force}
vfold rep_fold 0 0.3
xrt_forced rep_tail_forced xdut.ib_main vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1_forced rep_a_forced rep_inm rep_tail_forced vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr2_forced rep_b_forced rep_inp_forced rep_tail_forced vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vra_forced rep_a_forced rep_fold 0
vrb_forced rep_b_forced rep_fold 0
xrt_plain rep_tail_plain xdut.ib_main vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1_plain rep_a_plain rep_inm rep_tail_plain vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr2_plain rep_b_plain rep_inp rep_tail_plain vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vra_plain rep_a_plain rep_fold 0
vrb_plain rep_b_plain rep_fold 0
finject_a 0 xdut.xop.fold_a vra_forced 1
fremove_a xdut.xop.fold_a 0 vra_plain 1
finject_b 0 xdut.xop.fold_b vrb_forced 1
fremove_b xdut.xop.fold_b 0 vrb_plain 1

* integrator outputs and inputs held at the mean of the two static states
.ic v(xdut.xop.int_outp)={v3p_start} v(xdut.xop.int_outn)={v3n_start} v(xdut.xop.int_inp)={xp_start} v(xdut.xop.int_inn)={xn_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let a_p = v(xdut.xop.int_outp)
let a_n = v(xdut.xop.int_outn)
let x_p = v(xdut.xop.int_inp)
let x_n = v(xdut.xop.int_inn)
alterparam clock_static=1
reset
op
let mean_p = (op1.a_p + v(xdut.xop.int_outp)) / 2
let mean_n = (op1.a_n + v(xdut.xop.int_outn)) / 2
let mean_xp = (op1.x_p + v(xdut.xop.int_inp)) / 2
let mean_xn = (op1.x_n + v(xdut.xop.int_inn)) / 2
alterparam clock_static=0
alterparam v3p_start=$&mean_p
alterparam v3n_start=$&mean_n
alterparam xp_start=$&mean_xp
alterparam xn_start=$&mean_xn
reset
save v(out) v(vref) v(xdut.xop.int_outp) v(xdut.xop.int_outn)
tran 1n 24u 0 20n
wrdata forced_offset.dat v(out) v(vref) v(xdut.xop.int_outp) v(xdut.xop.int_outn)
.endc
.end

transfer: gain of the whole channel from -25 mV and +25 mV with chopping on
.include ../spice/saar_sense.spice
.include channel.spice
.param vdd=1.8
.param clock_static=0
.param period=500n edge=2n
.param v3p_start=0.5 v3n_start=0.5 xp_start=0.6 xn_start=0.6

* supply through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* 0 mV for 42 us, then -25 mV and +25 mV for 60 us each, levels as in saar_sense.figures
isense 0 rail_p pwl(0 0 42u 0 42.1u {-25m/rsense} 102u {-25m/rsense} 102.1u {25m/rsense} 162u {25m/rsense})
vclock clk_source 0 pulse({vdd*clock_static} {vdd} 0 {edge} {edge} {period/2-edge} {period})

* integrator outputs and inputs held at the mean of the two static states
.ic v(xdut.xop.int_outp)={v3p_start} v(xdut.xop.int_outn)={v3n_start}
+ v(xdut.xop.int_inp)={xp_start} v(xdut.xop.int_inn)={xn_start}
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
tran 1n 162u 0 20n
wrdata transfer.dat v(out) v(sense_p) v(sense_n)
.endc
.end

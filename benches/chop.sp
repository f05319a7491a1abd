chop: offset and ripple with chopping on, quiet and with a square wave on vdd
.include ../spice/saar_sense.spice
.include channel.spice
.param vdd=1.8
.param clock_static=0
.param period=500n edge=2n
.param v3p_start=0.5 v3n_start=0.5 xp_start=0.6 xn_start=0.6
.param wave1_start=26u wave2_start=40u cycles=28

* supply through 1 ohm, a 20 mV square wave about the mean, in phase with the clock edge, then a quarter period later
vsup vsup 0 {vdd}
vwave1 wave1 vsup pulse(0 20m {wave1_start} {edge} {edge} {period/2-edge} {period} {cycles})
vmean1 mean1 wave1 pulse(0 -10m {wave1_start} {edge} {edge} {cycles*period-edge} {2*cycles*period} 1)
vwave2 wave2 mean1 pulse(0 20m {wave2_start+period/4} {edge} {edge} {period/2-edge} {period} {cycles})
vmean2 vdd_source wave2 pulse(0 -10m {wave2_start+period/4} {edge} {edge} {cycles*period-edge} {2*cycles*period} 1)
rsup vdd_source vdd 1

* zero input, clock with half a period less one edge high
isense 0 rail_p 0
vclock clk_source 0 pulse({vdd*clock_static} {vdd} 0 {edge} {edge} {period/2-edge} {period})

* integrator outputs and inputs held at the mean of the two static states
.ic v(xdut.xop.int_outp)={v3p_start} v(xdut.xop.int_outn)={v3n_start}
+ v(xdut.xop.int_inp)={xp_start} v(xdut.xop.int_inn)={xn_start}

* klu factors this deck about a tenth faster than the default solver
.option klu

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
tran 1n 54u 0 40n
wrdata chop.dat v(out) v(vref) v(xdut.xop.int_outp) v(xdut.xop.int_outn)
.endc
.end

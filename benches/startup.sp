startup: settling after a 10 us ramp of vdd with chopping on
.include ../spice/saar_sense.spice
.include channel.spice
.param vdd=1.8
.param period=500n edge=2n

* supply ramp through 1 ohm
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1

* zero input, clock from the end of the ramp
isense 0 rail_p 0
vclock clk_source 0 pulse(0 {vdd} 10u {edge} {edge} {period/2-edge} {period})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 1n 100u 0 20n uic
wrdata startup.dat v(out)
.endc
.end

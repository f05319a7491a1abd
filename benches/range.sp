range: linear output range into the load, dc sweep of the input with the choppers static
.include ../spice/saar_sense.spice
.include channel.spice
.param vdd=1.8

* supply through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* input swept from -60 mV to +50 mV, clock held low
isense 0 rail_p 0
vclock clk_source 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc isense -6 5 0.025
wrdata range.dat v(out) v(sense_p) v(sense_n)
.endc
.end

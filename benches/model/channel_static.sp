model channel static: supply rejection and input noise of the channel with the choppers held static
.include ../../spice/saar_sense.spice
.include ../channel.spice
.param vdd=1.8

* supply through 1 ohm
vsup vsup 0 dc {vdd} ac 0
rsup vsup vdd 1

* the sense current source is the signal and the noise input
isense 0 rail_p dc 0 ac 0
vclock clk_source 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* input noise, the sense current referred to volts by rsense
alter isense acmag=1
noise v(out) isense dec 10 10 100k
setplot noise1
let density = inoise_spectrum*0.01
wrdata noise.dat density
alter isense acmag=0

* input-referred supply rejection at 20 kHz
alter isense acmag=1
ac lin 1 20k 20k
let signal = mag(v(out)/(v(sense_p) - v(sense_n)))
echo "signal_gain = $&signal"
alter isense acmag=0
alter vsup acmag=1
ac lin 1 20k 20k
let supply = mag(v(out)/v(vdd))
echo "supply_gain = $&supply"
alter vsup acmag=0

.endc
.end

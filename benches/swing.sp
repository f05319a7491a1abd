swing: output distance from each rail while sourcing or sinking 1 mA, choppers static
.include ../spice/saar_sense.spice
.include channel.spice
.param vdd=1.8
.param drive=60m sourced=1m

* supply through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* input overdrive and the extra load
isense 0 rail_p {drive/rsense}
iextra out 0 {sourced}
vclock clk_source 0 0

.control
set num_threads=1
op
let high = (v(vdd) - v(out)) * 1000
echo "high_mv = $&high"
alterparam drive=-60m
alterparam sourced=-1m
reset
op
let low = v(out) * 1000
echo "low_mv = $&low"
.endc
.end

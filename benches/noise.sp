noise: input-referred noise at 1 kHz with the choppers static, an estimate from .noise
.include ../spice/saar_sense.spice
.include channel.spice
.param vdd=1.8

* supply through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* zero input; the sense current source is the noise input, so rsense refers it to volts
isense 0 rail_p dc 0 ac 1
vclock clk_source 0 0

.control
set num_threads=1
noise v(out) isense lin 1 1k 1k
let en = inoise_spectrum * 0.01 * 1e9
echo "en_1k_nv = $&en"
.endc
.end

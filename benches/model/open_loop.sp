model open loop: the opamp alone with static choppers, loaded as in the channel
.include ../../spice/opamp.spice
.param vdd=1.8 vcm=0

* supply through 1 ohm, bias and clock as in the channel
vsup vsup 0 {vdd}
rsup vsup vdd 1
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd 0 ibias ib_aux ib_int ib_cor ib_main bias
vclock clk_source 0 0
rclk clk_source clk 1k
xclock vdd 0 clk ph phb clock_driver

* inputs at the amplifier common mode, a servo below 1 nHz holds the output at 0.9 V
vdiff diff 0 dc 0 ac 0
bin_p inp_source 0 v={(20*vcm+0.9)/21} + v(diff)/2
bin_n inm_source 0 v={(20*vcm+0.9)/21} - v(diff)/2 + v(servo)
vam_p inp_source inp 0
vam_n inm_source inm 0
vlevel level 0 0.9
eservo servo_in 0 out level 1
rservo servo_in servo 1g
cservo servo 0 1

xop vdd 0 ib_aux ib_int ib_cor ib_main ph phb inp inm out aux_cm aux_cm int_cm int_cm opamp

* load and feedback network
vrail rail 0 {vcm}
rnetwork out rail 204k
rload out 0 20k
cload out 0 20p
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_v = v(out)
echo "out_v = $&out_v"

* open-loop gain from the pins of the opamp
alter vdiff acmag=1
ac dec 10 1m 1g
let gain = v(out)/(v(inp)-v(inm))
let input_current = i(vam_p)
let input_voltage = v(inp)
wrdata open_loop.dat gain input_current input_voltage
alter vdiff acmag=0

* output impedance with the load
alter iprobe acmag=1
ac dec 10 1k 100meg
let impedance = v(out)
wrdata output.dat impedance
.endc
.end

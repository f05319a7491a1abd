model aux gate: capacitance of one aux gate behind the static input chopper
.include ../../spice/aux_path.spice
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

* differential drive at the amplifier common mode, a servo below 1 nHz nulls the integrator output
vdiff diff 0 dc 0 ac 0
bin_p inp_source 0 v={(20*vcm+0.9)/21} + v(diff)/2 - v(servo)/2
bin_n inn_source 0 v={(20*vcm+0.9)/21} - v(diff)/2 + v(servo)/2
vam_p inp_source inp 0
vam_n inn_source inn 0
eservo servo_in 0 int_outp int_outn 1
rservo servo_in servo 1g
cservo servo 0 1

* the path, loaded by correction_stage and the nested Miller capacitor and its twin
xpath vdd 0 ib_aux ib_int ph phb inp inn int_inp int_inn int_outp int_outn aux_cm aux_cm int_cm int_cm aux_path
xcor vdd 0 ib_cor int_outp int_outn fold_a fold_b correction_stage
vfold_a fold_a 0 0.2
vfold_b fold_b 0 0.2
xcm2a int_inn out_quiet sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcm2b int_inp 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vout out_quiet 0 0.9

.control
set num_threads=1
op
alter vdiff acmag=1
ac lin 1 100k 100k
let gate_f = imag(i(vam_p))/(2*pi*100e3*real(v(inp)))
let gate_f = abs(gate_f)
echo "gate_f = $&gate_f"
.endc
.end

ripple_integrator block testbench
.include ../../spice/ripple_integrator.spice
.include ../../spice/aux_ota.spice
.include ../../spice/chopper.spice
.include ../../spice/clock_driver.spice
.param vdd=1.8
.param vcm=0.2

* supply through 1 ohm, one ammeter a block
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vam_int vdd vdd_int 0
vam_aux vdd vdd_aux 0
vam_clk vdd vdd_clk 0
vam_win vdd vdd_win 0
vam_int2 vdd vdd_int2 0
vam_aux2 vdd vdd_aux2 0

* bias sinks, 5 uA each with the output resistance of an nmos mirror
iba ib_aux 0 5u
rba ib_aux 0 50meg
ibi ib_int 0 5u
rbi ib_int 0 50meg
ibw ib_win 0 5u
rbw ib_win 0 50meg

* clock held high, so ph is high and both choppers are static
vclk clk_src 0 {vdd}
rclk clk_src clk 1k
xclk vdd_clk 0 clk ph phb clock_driver

* chain: aux_ota and output chopper as the source, dc servo on the aux input below 1 nHz
vstep step 0 dc 0 pwl(0 0 1u 0 1.01u 1m)
bsp src_p 0 v={vcm} + v(step)/2 - v(servo)/2
bsn src_n 0 v={vcm} - v(step)/2 + v(servo)/2
rsp src_p in_p 9.5k
rsn src_n in_n 9.5k
eservo servo_in 0 outp outn 1
rservo servo_in servo 1g
cservo servo 0 1
xchin vdd_aux 0 ph phb in_p in_n gate_p gate_n chopper
xaux vdd_aux 0 ib_aux gate_p gate_n aux_p aux_n aux_cm aux_cm aux_ota
xchout vdd_aux 0 ph phb aux_p aux_n int_p int_n chopper
xdut vdd_int 0 ib_int int_p int_n outp outn cmo cmi ripple_integrator
cnest int_p 0 4p
cgate_p outp 0 50f
cgate_n outn 0 50f

* second chain, chopping from t = 0, a 1 mV offset stepped in between the input chopper and the aux gates
vclk2 clk2_src 0 pulse(0 {vdd} 10n 2n 2n 248n 500n)
rclk2 clk2_src clk2 1k
xclk2 vdd_aux2 0 clk2 ph2 phb2 clock_driver
bsp2 src2_p 0 v={vcm} - v(servo2)/2
bsn2 src2_n 0 v={vcm} + v(servo2)/2
rsp2 src2_p in2_p 9.5k
rsn2 src2_n in2_n 9.5k
eservo2 servo2_in 0 out2_p out2_n 1
rservo2 servo2_in servo2 1g
cservo2 servo2 0 1
xchin2 vdd_aux2 0 ph2 phb2 in2_p in2_n gate2_p_ch gate2_n chopper
voffset gate2_p_ch gate2_p dc 0 pwl(0 0 5n 0 6n 1m)
xaux2 vdd_aux2 0 ib_aux2 gate2_p gate2_n aux2_p aux2_n aux2_cm aux2_cm aux_ota
xchout2 vdd_aux2 0 ph2 phb2 aux2_p aux2_n int2_p int2_n chopper
xdut2 vdd_int2 0 ib_int2 int2_p int2_n out2_p out2_n cm2 cm2 ripple_integrator
cnest2 int2_p 0 4p
cgate2_p out2_p 0 50f
cgate2_n out2_n 0 50f
iba2 ib_aux2 0 5u
rba2 ib_aux2 0 50meg
ibi2 ib_int2 0 5u
rbi2 ib_int2 0 50meg

* common-mode loop probe, cmo driver side, cmi load side
vinj cmi cmo dc 0 ac 0
iinj 0 cmo dc 0 ac 0

* second copy driven from voltage sources for the output window
vwin wd 0 0
ewp win_p 0 vol='0.6 + v(wd)/2'
ewn win_n 0 vol='0.6 - v(wd)/2'
xwin vdd_win 0 ib_win win_p win_n wout_p wout_n wcm wcm ripple_integrator
cwgate_p wout_p 0 50f
cwgate_n wout_n 0 50f

.control
set num_threads=1
save all @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @c.xdut.xca1.c1[capacitance] @c.xdut.xca2.c1[capacitance] @c.xdut.xca3.c1[capacitance] @c.xdut.xca4.c1[capacitance] @r.xdut.xrna.rbody[resistance] @r.xdut.xrna.rhead[resistance]
op
let out_cm_v = (v(outp) + v(outn))/2
let in_cm_v = (v(int_p) + v(int_n))/2
let ref_v = v(xdut.ref)
let ib_pin_v = v(ib_int)
let idd_int_ua = 1e6*i(vam_int)
let gm3_us = 1e6*@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let cm3_pf = 1e12*(@c.xdut.xca1.c1[capacitance] + @c.xdut.xca2.c1[capacitance] + @c.xdut.xca3.c1[capacitance] + @c.xdut.xca4.c1[capacitance])
let rnull_kohm = 1e-3*(@r.xdut.xrna.rbody[resistance] + @r.xdut.xrna.rhead[resistance])
let rnull_gm3 = rnull_kohm*gm3_us*1e-3
let unity_mhz = gm3_us/(2*pi*cm3_pf)
echo "out_cm_v = $&out_cm_v"
echo "in_cm_v = $&in_cm_v"
echo "ref_v = $&ref_v"
echo "ib_pin_v = $&ib_pin_v"
echo "idd_int_ua = $&idd_int_ua"
echo "gm3_us = $&gm3_us"
echo "cm3_pf = $&cm3_pf"
echo "rnull_kohm = $&rnull_kohm"
echo "rnull_times_gm3 = $&rnull_gm3"
echo "gm3_over_2pi_cm3_mhz = $&unity_mhz"

* output window of the driven copy, gain from the slope of a fine sweep
dc vwin -8m 8m 4u
let vout = v(wout_p) - v(wout_n)
let gain = deriv(vout)
let gain_db = 20*log10(abs(gain))
let gain_mid_db = vecmax(gain_db)
meas dc vin_hi when vout=0.5
meas dc vin_lo when vout=-0.5
meas dc gain_hi find gain_db at=$&vin_hi
meas dc gain_lo find gain_db at=$&vin_lo
let gain_edge_db = min(gain_hi, gain_lo)
meas dc vin_zero when vout=0
let offset3_mv = 1000*vin_zero
echo "gain_mid_db = $&gain_mid_db"
echo "gain_at_plus_0v5_db = $&gain_hi"
echo "gain_at_minus_0v5_db = $&gain_lo"
echo "gain_edge_db = $&gain_edge_db"
echo "offset3_mv = $&offset3_mv"
let wcm = (v(wout_p) + v(wout_n))/2
meas dc cm_hi find wcm at=$&vin_hi
meas dc cm_lo find wcm at=$&vin_lo
echo "out_cm_at_plus_0v5_v = $&cm_hi"
echo "out_cm_at_minus_0v5_v = $&cm_lo"
meas dc vin40_lo when gain_db=40 rise=1
meas dc vin40_hi when gain_db=40 fall=last
meas dc window_lo find vout at=$&vin40_lo
meas dc window_hi find vout at=$&vin40_hi
echo "window_40db_low_v = $&window_lo"
echo "window_40db_high_v = $&window_hi"

* common-mode loop gain by double injection, aux_ota driving the inputs
alter vinj acmag=1
ac dec 20 100 1g
let tv = -v(cmo)/v(cmi)
set tvplot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 100 1g
let iy = -i(vinj)
let ti = (1 - iy)/iy
let tloop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tmag = abs(tloop)
let tph = 180*cph(tloop)/pi
let cmfb_dc_db = 20*log10(tmag[0])
meas ac cmfb_ugf_hz when tmag=1 fall=1
meas ac cmfb_ph find tph at=$&cmfb_ugf_hz
let integrator_cmfb_pm_deg = 180 + cmfb_ph
let ugf_mhz = cmfb_ugf_hz/1e6
echo "integrator_cmfb_dc_gain_db = $&cmfb_dc_db"
echo "integrator_cmfb_ugf_mhz = $&ugf_mhz"
echo "integrator_cmfb_pm_deg = $&integrator_cmfb_pm_deg"
alter iinj acmag=0

* sign of the chain: +1 mV on the aux input at 1 us, choppers in the ph-high state
* the second chain chops the same offset, its output must be a triangle without steps at the edges
tran 1n 6u 0 2n
let vout = v(outp) - v(outn)
meas tran v_start find vout at=1u
meas tran v_end find vout at=3u
let ramp_v_per_us = (v_end - v_start)/2
let ramp_sign = ramp_v_per_us/abs(ramp_v_per_us)
echo "ramp_v_per_us = $&ramp_v_per_us"
echo "ramp_sign = $&ramp_sign"
let vout2 = v(out2_p) - v(out2_n)
meas tran ripple_pp pp vout2 from=5u to=6u
let triangle_pp = abs(ramp_v_per_us)*0.25
let ripple_over_triangle = ripple_pp/triangle_pp
let ripple_pp_mv = 1000*ripple_pp
echo "chopped_ripple_pp_mv = $&ripple_pp_mv"
echo "ripple_over_triangle = $&ripple_over_triangle"
.endc
.end

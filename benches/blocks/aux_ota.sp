aux_ota block testbench
.include ../../spice/aux_ota.spice
.include ../../spice/chopper.spice
.include ../../spice/clock_driver.spice
.include ../../spice/ripple_integrator.spice
.param vdd=1.8
.param vcm=0.2
.csparam fch=2e6

* supply through 1 ohm, one ammeter a block
vsup vdd_src 0 {vdd} ac 0
rsup vdd_src vdd 1
vam_aux vdd vdd_aux 0
vam_int vdd vdd_int 0
vam_clk vdd vdd_clk 0

* bias sinks, 5 uA each with the output resistance of an nmos mirror
iba ib_aux 0 5u
rba ib_aux 0 50meg
ibi ib_int 0 5u
rbi ib_int 0 50meg

* clock held high, so ph is high and both choppers are static
vclk clk_src 0 {vdd}
rclk clk_src clk 1k
xclk vdd_clk 0 clk ph phb clock_driver

* inputs from 9.5 kohm, with a dc servo that nulls the integrator output below 1 nHz
vdiff vd 0 dc 0 ac 0
bsp src_p 0 v={vcm} + v(vd)/2 - v(servo)/2
bsn src_n 0 v={vcm} - v(vd)/2 + v(servo)/2
rsp src_p in_p 9.5k
rsn src_n in_n 9.5k
eservo servo_in 0 outp outn 1
rservo servo_in servo 1g
cservo servo 0 1

* input chopper and the block, gate currents through ammeters
xchin vdd_aux 0 ph phb in_p in_n gate_p_ch gate_n_ch chopper
vgp gate_p_ch gate_p 0
vgn gate_n_ch gate_n 0
xdut vdd_aux 0 ib_aux gate_p gate_n aux_p aux_n cmo cmi aux_ota

* common-mode loop probe, cmo driver side, cmi load side
vinj cmi cmo dc 0 ac 0
iinj 0 cmo dc 0 ac 0

* output chopper into the integrator, output currents through ammeters
vop aux_p aux_p_ch 0
von aux_n aux_n_ch 0
xchout vdd_aux 0 ph phb aux_p_ch aux_n_ch int_p int_n chopper
xint vdd_int 0 ib_int int_p int_n outp outn int_cm int_cm ripple_integrator
cnest int_p 0 4p
cgate_p outp 0 50f
cgate_n outn 0 50f

.control
set num_threads=1
save all @m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm]
op
let vos4_mv = -1000*(v(gate_p) - v(gate_n))
let out_cm_v = (v(aux_p) + v(aux_n))/2
let ref_v = v(xdut.ref)
let ib_pin_v = v(ib_aux)
let idd_aux_ua = 1e6*i(vam_aux)
let idd_clk_ua = 1e6*i(vam_clk)
let gm4_dev_us = 1e6*(@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm])
echo "vos4_mv = $&vos4_mv"
echo "out_cm_v = $&out_cm_v"
echo "ref_v = $&ref_v"
echo "ib_pin_v = $&ib_pin_v"
echo "idd_aux_ua = $&idd_aux_ua"
echo "idd_clk_static_ua = $&idd_clk_ua"
echo "gm4_dev_us = $&gm4_dev_us"

* transconductance and switched gate capacitance, differential drive
alter vdiff acmag=1
ac lin 1 1 1
let chain = v(outp) - v(outn)
let chain_gain_db = 20*log10(mag(chain))
echo "chain_dc_gain_db = $&chain_gain_db"
ac lin 1 10k 10k
let idiff = i(vop) - i(von)
let gm4_us = 1e6*mag(idiff)
echo "gm4_us = $&gm4_us"
ac lin 1 100k 100k
let vgate = (v(gate_p) - v(gate_n))/2
let cgate_pf = 1e12*mag(imag(i(vgp))/(2*pi*100e3*real(vgate)))
echo "cgate_pf = $&cgate_pf"
alter vdiff acmag=0

* common-mode loop gain by double injection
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
let aux_cmfb_pm_deg = 180 + cmfb_ph
let ugf_mhz = cmfb_ugf_hz/1e6
echo "aux_cmfb_dc_gain_db = $&cmfb_dc_db"
echo "aux_cmfb_ugf_mhz = $&ugf_mhz"
echo "aux_cmfb_pm_deg = $&aux_cmfb_pm_deg"
alter iinj acmag=0

* supply coupling into the output current at the chopping frequency, with symmetric loads
* ngspice does not re-set up a kit device after alter of w, so the 1 % current mismatch is applied as mulu0
alter vsup acmag=1
ac lin 1 2meg 2meg
let idiff = i(vop) - i(von)
let psr_nested_ns = 1e9*mag(idiff)
echo "psr_with_nested_cap_ns = $&psr_nested_ns"
alter cnest = 1e-18
ac lin 1 2meg 2meg
let idiff = i(vop) - i(von)
let psr_balanced_ns = 1e9*mag(idiff)
echo "psr_balanced_ns = $&psr_balanced_ns"
alter @m.xdut.xm9.msky130_fd_pr__pfet_01v8[mulu0] = 1.01
ac lin 1 2meg 2meg
let idiff = i(vop) - i(von)
let psr_source_ns = 1e9*mag(idiff)
echo "psr_source_ns = $&psr_source_ns"
set psr_source_ns = "$&psr_source_ns"
alter @m.xdut.xm9.msky130_fd_pr__pfet_01v8[mulu0] = 1
alter @m.xdut.xm3.msky130_fd_pr__nfet_01v8[mulu0] = 1.01
ac lin 1 2meg 2meg
let idiff = i(vop) - i(von)
let psr_sink_ns = 1e9*mag(idiff)
echo "psr_sink_ns = $&psr_sink_ns"
set psr_sink_ns = "$&psr_sink_ns"
alter @m.xdut.xm3.msky130_fd_pr__nfet_01v8[mulu0] = 1
alter @m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[mulu0] = 1.01
alter @m.xdut.xm1b.msky130_fd_pr__pfet_01v8_lvt[mulu0] = 1.01
ac lin 1 2meg 2meg
let idiff = i(vop) - i(von)
let psr_pair_ns = 1e9*mag(idiff)
echo "psr_pair_ns = $&psr_pair_ns"
set psr_pair_ns = "$&psr_pair_ns"
alter @m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[mulu0] = 1
alter @m.xdut.xm1b.msky130_fd_pr__pfet_01v8_lvt[mulu0] = 1
let aux_psr_ns = max(max($psr_source_ns, $psr_sink_ns), $psr_pair_ns)
echo "aux_psr_ns = $&aux_psr_ns"
alter vsup acmag=0
alter cnest = 4p

* input noise with the choppers static, the 9.5 kohm sources included
alter vdiff acmag=1
noise v(outp, outn) vdiff lin 1 1k 1k
let en_1k_nv = 1e9*inoise_spectrum
echo "en_1k_nv = $&en_1k_nv"
.endc
.end

clock_driver block testbench
.include ../../spice/clock_driver.spice
.include ../../spice/chopper.spice
.param vdd=1.8
.param period=500n edge=2n
.csparam vdd_half={vdd/2}
.csparam period={period}

* supply and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 20n {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 1k

xdrv vdd 0 clk ph phb clock_driver

* load: the input and output choppers at their signal levels
vin_cm in_cm 0 0.2
xin vdd 0 ph phb in_cm in_cm in_a in_b chopper
cin_a in_a 0 1p
cin_b in_b 0 1p
vout_cm out_cm 0 0.6
xout vdd 0 ph phb out_cm out_cm out_a out_b chopper
cout_a out_a 0 2p
cout_b out_b 0 2p

.control
set num_threads=1
tran 10p 3.1u 0 20p

* trig/targ keeps full precision, absolute crossing times print to 1 ps only
let high_clk = -1
let high_ph = -1
let low_phb = -1
let skew_rise = -1
let skew_fall = -1
meas tran high_clk trig v(clk) val=vdd_half rise=5 targ v(clk) val=vdd_half fall=5
meas tran high_ph trig v(ph) val=vdd_half rise=5 targ v(ph) val=vdd_half fall=5
meas tran low_phb trig v(phb) val=vdd_half fall=5 targ v(phb) val=vdd_half rise=5
meas tran skew_rise trig v(phb) val=vdd_half fall=5 targ v(ph) val=vdd_half rise=5
meas tran skew_fall trig v(phb) val=vdd_half rise=5 targ v(ph) val=vdd_half fall=5
meas tran delay trig v(clk) val=vdd_half rise=5 targ v(ph) val=vdd_half rise=5
if high_clk < 0 | high_ph < 0 | low_phb < 0
  echo "clock_driver: a crossing was not found"
  quit 1
end
let duty_clk = 100*high_clk/period
let duty_ph = 100*high_ph/period
let duty_phb = 100 - 100*low_phb/period
let skew_rise_ps = 1e12*skew_rise
let skew_fall_ps = 1e12*skew_fall
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let duty_error_pct = max(abs(duty_ph - duty_clk), abs(duty_phb - duty_clk))
let delay_ps = 1e12*delay
meas tran idd_avg avg i(vsup) from=2.1u to=3.1u
let idd_ua = -1e6*idd_avg
echo "duty_clk_pct = $&duty_clk"
echo "duty_ph_pct = $&duty_ph"
echo "duty_phb_pct = $&duty_phb"
echo "duty_error_pct = $&duty_error_pct"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_ps = $&skew_ps"
echo "delay_ps = $&delay_ps"
echo "idd_ua = $&idd_ua"
.endc
.end

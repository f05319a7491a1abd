chopper block testbench
.include ../../spice/chopper.spice
.include ../../spice/clock_driver.spice
.param vdd=1.8
.param idrive=0.1u
.param split=10m

* supply through 1 ohm
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1

* two clock drivers, one held in each phase
vclk_hi clk_hi_src 0 {vdd}
rclk_hi clk_hi_src clk_hi 1k
xdrv_hi vdd 0 clk_hi ph_hi phb_hi clock_driver
vclk_lo clk_lo_src 0 0
rclk_lo clk_lo_src clk_lo 1k
xdrv_lo vdd 0 clk_lo ph_lo phb_lo clock_driver

* one pair of choppers at each signal level: input range ends and the aux output
.subckt level vdd ph_hi phb_hi ph_lo phb_lo vlev=0.2 idrive=1u split=50m
va ina 0 {vlev}
vb inb 0 {vlev+split}
xhi vdd 0 ph_hi phb_hi ina inb hi_a hi_b chopper
ihia 0 hi_a {idrive}
ihib 0 hi_b {idrive}
xlo vdd 0 ph_lo phb_lo ina inb lo_a lo_b chopper
iloa 0 lo_a {idrive}
ilob 0 lo_b {idrive}
.ends level
xl003 vdd ph_hi phb_hi ph_lo phb_lo level vlev=0.03 idrive={idrive} split={split}
xl035 vdd ph_hi phb_hi ph_lo phb_lo level vlev=0.35 idrive={idrive} split={split}
xl060 vdd ph_hi phb_hi ph_lo phb_lo level vlev=0.6 idrive={idrive} split={split}

.csparam idrive={idrive}
.csparam split={split}
.control
set num_threads=1
op
let map_ok = 1
let spread_max = 0
foreach lev 003 035 060
  let r_hi_a = (v(xl{$lev}.hi_a) - v(xl{$lev}.ina))/idrive
  let r_hi_b = (v(xl{$lev}.hi_b) - v(xl{$lev}.inb))/idrive
  let r_lo_a = (v(xl{$lev}.lo_a) - v(xl{$lev}.inb))/idrive
  let r_lo_b = (v(xl{$lev}.lo_b) - v(xl{$lev}.ina))/idrive
  * ngspice does not expand {$lev} inside an if condition, so the two errors are vectors first
  let error_hi = abs(v(xl{$lev}.hi_a) - v(xl{$lev}.ina))
  let error_lo = abs(v(xl{$lev}.lo_a) - v(xl{$lev}.inb))
  if error_hi > split/2 | error_lo > split/2
    let map_ok = 0
  end
  let rmax = max(max(r_hi_a, r_hi_b), max(r_lo_a, r_lo_b))
  let spread = 100*max(abs(r_hi_a - r_lo_b)/r_lo_b, abs(r_hi_b - r_lo_a)/r_lo_a)
  let spread_max = max(spread_max, spread)
  let rk = rmax/1000
  echo "ron_{$lev}_kohm = $&rk"
  set ron_{$lev} = "$&rk"
end
let ron_in_max_kohm = max($ron_003, $ron_035)
echo "ron_in_max_kohm = $&ron_in_max_kohm"
echo "ron_out_kohm = $ron_060"
echo "ron_spread_pct = $&spread_max"
echo "phase_map_ok = $&map_ok"
.endc
.end

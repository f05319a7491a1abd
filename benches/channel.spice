* the channel as the chip drives it: sense resistor, wiring, reference, bias, code and load
.param vcm=0 code=16 rsense=10m

* sense resistor on the rail return, fed by the deck's isense
vcm rail_n 0 {vcm}
rsense rail_p rail_n {rsense}
rwire_p rail_p sense_p 2
rwire_n rail_n sense_n 2

* reference, bias current and gain code
vvref vref_source 0 0.9
rvref vref_source vref 10
ibias vdd ibias 10u
rbias vdd ibias 10meg
vg0 g0 0 {vdd*(code-2*floor(code/2))}
vg1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vg2 g2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vg3 g3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vg4 g4 0 {vdd*floor(code/16)}

* clock through 1 kohm
rclk clk_source clk 1k

xdut vdd 0 sense_p sense_n vref out ibias clk g0 g1 g2 g3 g4 saar_sense

* adc input and wiring
rload out 0 20k
cload out 0 20p

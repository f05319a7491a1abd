.include opamp.spice

.subckt saar_sense vdd vss sense_p sense_n vref out ibias clk g0 g1 g2 g3 g4

xbias vdd vss ibias ib_aux ib_int ib_cor ib_main bias
xclock vdd vss clk ph phb clock_driver
xgain vdd vss sense_p sense_n inp inm out vref g0 g1 g2 g3 g4 gain_network
xop vdd vss ib_aux ib_int ib_cor ib_main ph phb inp inm out aux_cm aux_cm int_cm int_cm opamp
.ends saar_sense

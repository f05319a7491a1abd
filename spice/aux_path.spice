.subckt aux_path vdd vss ib_aux ib_int ph phb inp inn int_inp int_inn int_outp int_outn aux_cmo aux_cmi int_cmo int_cmi

xchi vdd vss ph phb inp inn aux_inp aux_inn chopper
xaux vdd vss ib_aux aux_inp aux_inn aux_outp aux_outn aux_cmo aux_cmi aux_ota
xcho vdd vss ph phb aux_outp aux_outn int_inp int_inn chopper
xint vdd vss ib_int int_inp int_inn int_outp int_outn int_cmo int_cmi ripple_integrator
.ends aux_path

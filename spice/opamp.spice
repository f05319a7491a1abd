.subckt opamp vdd vss ib_aux ib_int ib_cor ib_main ph phb inp inn out aux_cmo aux_cmi int_cmo int_cmi

* chopper path
xpath vdd vss ib_aux ib_int ph phb inp inn int_inp int_inn int_outp int_outn aux_cmo aux_cmi int_cmo int_cmi aux_path
xcor vdd vss ib_cor int_outp int_outn fold_a fold_b correction_stage

* main path
xmain vdd vss ib_main inp inn fold_a fold_b gp gn main_stage
xout vdd vss gp gn out int_inn int_inp output_stage
.ends opamp

* pair, extracted by Magic
.subckt pair vdd vss inp out tail
X0 out inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.5 pd=11 as=1.25 ps=5.5 w=5 l=1
X1 tail inp out vdd sky130_fd_pr__pfet_01v8_lvt ad=1.25 pd=5.5 as=2.5 ps=11 w=5 l=1
X2 out inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.25k pd=5.5 as=1.25 ps=5.5 w=5 l=2
X3 out tail tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=1
X4 out vss vss vss sky130_fd_pr__res_high_po_0p35 l=37.5
C0 out vss 1.5e-15
.ends pair

.subckt correction_stage vdd vss ib inp inn outp outn

* bias from the 5 uA sunk at ib
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* split tails
xmtp source_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn source_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.25 uA each, no dc drop across the degeneration

* pair
xm1 outn inp source_p source_p sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 outp inn source_n source_n sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration, sets gm2 near 0.73 uS, the path crossover and the correction reach
xrd1 source_p mid_a vss sky130_fd_pr__res_high_po w=0.35 l=330
xrd2 mid_a mid_b vss sky130_fd_pr__res_high_po w=0.35 l=330
xrd3 mid_b mid_c vss sky130_fd_pr__res_high_po w=0.35 l=330
xrd4 mid_c source_n vss sky130_fd_pr__res_high_po w=0.35 l=330
.ends correction_stage

.subckt main_stage vdd vss ib inp inn fold_a fold_b gp gn

* bias from the 5 uA sunk at ib
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* four 1.25 uA units, low density for headroom at 1.62 V

* input pair
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.5 uA tail
xm1 fold_a inn tail well sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 fold_b inp tail well sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lvt in weak inversion for gm5 near 20 uS and a 0.03 V input
* well from a filtered vdd, whose body effect keeps the pair out of triode at 105 C and 0.03 V input;
* the filter keeps supply steps at the chopping frequency off the body
xrwell vdd well vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcwell well vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* folding sinks
xmnbp nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 fold_a nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 fold_b nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 5 uA: input 1.25, correction 1.25, branch 2.5

* nmos cascodes
xmcnp ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcnd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong inversion diode, holds the sinks near 0.3 V
xm5 node_b ncas fold_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 gn ncas fold_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror and cascodes
xmcpn pcas nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcpd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* leaves the mirror about 50 mV above saturation, the rest of the headroom to the cascodes
xm9 source_a node_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm10 source_b node_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* wide, so the mirror needs little of the output pmos gate drive, the headroom of the cascoded pair at ff, 1.62 V and 105 C
xm7 node_a pcas source_a vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm8 gp pcas source_b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* floating current source
xmfa node_b vbp node_a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb node_a vbn node_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-ab control
xmcp gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn gp vbn gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* translinear references, 1/32 replicas of the output pair at the same lengths
xmrp1 rep_p rep_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmrp2 vbp vbp rep_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrpn vbp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrnp vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrn2 vbn vbn rep_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn1 rep_n rep_n vss vss sky130_fd_pr__nfet_01v8 w=0.625 l=0.5 nf=1 ad=0.18125 as=0.18125 pd=1.83 ps=1.83
.ends main_stage

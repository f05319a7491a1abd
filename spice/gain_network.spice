.subckt gain_network vdd vss sense_p sense_n inp inm out vref g0 g1 g2 g3 g4

* every resistor and segment uses one strip width (2.85 um), which cancels the width bias in the ratio.
* strips are separate instances and never m=, because copies made with m share one mismatch draw

* input resistor r1a
* eight 80 kohm strips in parallel (15,985 um2 of body), 3 % longer than the r2 strips to match their head share
xr1a_1 sense_n inm vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1a_2 sense_n inm vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1a_3 sense_n inm vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1a_4 sense_n inm vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1a_5 sense_n inm vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1a_6 sense_n inm vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1a_7 sense_n inm vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1a_8 sense_n inm vss sky130_fd_pr__res_high_po w=2.85 l=701.11

* input resistor r1b
xr1b_1 sense_p inp vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1b_2 sense_p inp vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1b_3 sense_p inp vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1b_4 sense_p inp vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1b_5 sense_p inp vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1b_6 sense_p inp vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1b_7 sense_p inp vss sky130_fd_pr__res_high_po w=2.85 l=701.11
xr1b_8 sense_p inp vss sky130_fd_pr__res_high_po w=2.85 l=701.11

* trim word buffers
* one minimum inverter a bit keeps the pin load near 2 fF and drives the switches of both legs.
* a high bypass line closes the switch and takes the segment out
xinvn0 bypass0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0 bypass0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 bypass1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 bypass1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 bypass2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 bypass2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 bypass3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 bypass3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4 bypass4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 bypass4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim segments, leg a
* the segments sit next to inm, below 0.45 V, where the switches have full gate drive.
* each is two strips in parallel to halve its head resistance, and is longer than its steps
* by the closed switch (7.2 ohm at tt and 0.19 V), so that every bit moves r2 by whole steps of 387 ohm.
* the switches are 120/0.15 for 14 ohm at ss, 1.62 V, 105 C and 0.35 V
xsa0_1 inm tap_a1 vss sky130_fd_pr__res_high_po w=2.85 l=5.66
xsa0_2 inm tap_a1 vss sky130_fd_pr__res_high_po w=2.85 l=5.66
xswa0 inm bypass0 tap_a1 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsa1_1 tap_a1 tap_a2 vss sky130_fd_pr__res_high_po w=2.85 l=12.46
xsa1_2 tap_a1 tap_a2 vss sky130_fd_pr__res_high_po w=2.85 l=12.46
xswa1 tap_a1 bypass1 tap_a2 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsa2_1 tap_a2 tap_a3 vss sky130_fd_pr__res_high_po w=2.85 l=26.05
xsa2_2 tap_a2 tap_a3 vss sky130_fd_pr__res_high_po w=2.85 l=26.05
xswa2 tap_a2 bypass2 tap_a3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsa3_1 tap_a3 tap_a4 vss sky130_fd_pr__res_high_po w=2.85 l=53.23
xsa3_2 tap_a3 tap_a4 vss sky130_fd_pr__res_high_po w=2.85 l=53.23
xswa3 tap_a3 bypass3 tap_a4 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsa4_1 tap_a4 tap_a5 vss sky130_fd_pr__res_high_po w=2.85 l=107.595
xsa4_2 tap_a4 tap_a5 vss sky130_fd_pr__res_high_po w=2.85 l=107.595
xswa4 tap_a4 bypass4 tap_a5 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* fixed feedback resistor r2a
* two chains of five 77.6 kohm strips, 19,377 um2 of body. the fixed part is 194 kohm less
* the five closed switches that code 0 leaves in series
xr2a_1_1 tap_a5 chain_a1_1 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2a_1_2 chain_a1_1 chain_a1_2 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2a_1_3 chain_a1_2 chain_a1_3 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2a_1_4 chain_a1_3 chain_a1_4 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2a_1_5 chain_a1_4 out vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2a_2_1 tap_a5 chain_a2_1 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2a_2_2 chain_a2_1 chain_a2_2 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2a_2_3 chain_a2_2 chain_a2_3 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2a_2_4 chain_a2_3 chain_a2_4 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2a_2_5 chain_a2_4 out vss sky130_fd_pr__res_high_po w=2.85 l=679.91

* trim segments, leg b
xsb0_1 inp tap_b1 vss sky130_fd_pr__res_high_po w=2.85 l=5.66
xsb0_2 inp tap_b1 vss sky130_fd_pr__res_high_po w=2.85 l=5.66
xswb0 inp bypass0 tap_b1 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsb1_1 tap_b1 tap_b2 vss sky130_fd_pr__res_high_po w=2.85 l=12.46
xsb1_2 tap_b1 tap_b2 vss sky130_fd_pr__res_high_po w=2.85 l=12.46
xswb1 tap_b1 bypass1 tap_b2 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsb2_1 tap_b2 tap_b3 vss sky130_fd_pr__res_high_po w=2.85 l=26.05
xsb2_2 tap_b2 tap_b3 vss sky130_fd_pr__res_high_po w=2.85 l=26.05
xswb2 tap_b2 bypass2 tap_b3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsb3_1 tap_b3 tap_b4 vss sky130_fd_pr__res_high_po w=2.85 l=53.23
xsb3_2 tap_b3 tap_b4 vss sky130_fd_pr__res_high_po w=2.85 l=53.23
xswb3 tap_b3 bypass3 tap_b4 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsb4_1 tap_b4 tap_b5 vss sky130_fd_pr__res_high_po w=2.85 l=107.595
xsb4_2 tap_b4 tap_b5 vss sky130_fd_pr__res_high_po w=2.85 l=107.595
xswb4 tap_b4 bypass4 tap_b5 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* fixed feedback resistor r2b
xr2b_1_1 tap_b5 chain_b1_1 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2b_1_2 chain_b1_1 chain_b1_2 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2b_1_3 chain_b1_2 chain_b1_3 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2b_1_4 chain_b1_3 chain_b1_4 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2b_1_5 chain_b1_4 vref vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2b_2_1 tap_b5 chain_b2_1 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2b_2_2 chain_b2_1 chain_b2_2 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2b_2_3 chain_b2_2 chain_b2_3 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2b_2_4 chain_b2_3 chain_b2_4 vss sky130_fd_pr__res_high_po w=2.85 l=679.91
xr2b_2_5 chain_b2_4 vref vss sky130_fd_pr__res_high_po w=2.85 l=679.91

.ends gain_network

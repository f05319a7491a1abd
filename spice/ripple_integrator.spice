.subckt ripple_integrator vdd vss ib inp inn outp outn cmo cmi

* bias from the 5 uA sunk at ib, 1 uA units
xmb0a ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0b ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0c ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0d ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0e ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* w of 8 um keeps the pmos ratios clear of the narrow-width shift

* references, an nmos diode near its zero-tc density and a divider
xmra refd ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrb refd ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrc refd ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrd refd refd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 refd ref vss sky130_fd_pr__res_high_po w=0.35 l=285
xr2 ref pcas vss sky130_fd_pr__res_high_po w=0.35 l=50
xr3 pcas vss vss sky130_fd_pr__res_high_po w=0.35 l=450
* 500/785 and 450/785 of about 0.79 V: 0.5 V output common mode, 0.45 V cascode gate
xcr ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail and input pair
xmt1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt5 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt6 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt7 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt8 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt9 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt10 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1 drain_a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58
xm2 drain_b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58
* weak inversion for gm3 near 90 uS at 5 uA; 400 um2 a side for a gm3 offset under 3 mV at three sigma
xm3 outn pcas drain_a vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm4 outp pcas drain_b vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* same density as the pair, so with the gate 0.15 V under the input common mode the pair keeps 0.15 V at every corner

* output sinks
xm5 outn nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm6 outp nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm7 outn cmi vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm8 outp cmi vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 3 uA fixed and 2 uA under common-mode control; vdsat near 0.12 V for the 0.25 V window edge, no cascode room below it

* miller capacitors cm3 with nulling resistors, top plates on the inputs
xrna outp null_a vss sky130_fd_pr__res_high_po w=1.41 l=46
xrnb outn null_b vss sky130_fd_pr__res_high_po w=1.41 l=46
* 10.9 kohm, about 1/gm3, cancels the feedthrough zero of cm3
xca1 inn null_a sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xca2 inn null_a sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xca3 inn null_a sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xca4 inn null_a sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcb1 inp null_b sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcb2 inp null_b sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcb3 inp null_b sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcb4 inp null_b sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* four matched 2 pF units a side, 8 pF

* common-mode error amplifier, degenerated pairs against the reference
xmc1 cm_s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2 cm_s2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc3 cm_s3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc4 cm_s4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd1 cm_s1 cm_s2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd2 cm_s3 cm_s4 vss sky130_fd_pr__res_high_po w=0.35 l=300
* 300 kohm at 1 uA a tail keeps the sensing linear over +-0.3 V a side
xms1 cm_dump outp cm_s1 cm_s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 cmo ref cm_s2 cm_s2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 cm_dump outn cm_s3 cm_s3 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4 cmo ref cm_s4 cm_s4 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1 cm_dump cm_dump vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd2 cmo cmo vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lvt diodes sit low enough for the sensing device whose gate is at the 0.25 V edge; 2 uA at balance, 1:1 into the control sinks
.ends ripple_integrator

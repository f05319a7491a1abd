.subckt output_stage vdd vss gp gn out nest_a nest_b

* class-ab pair
xmp out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
* lvt, the translinear loop cannot fit pfet_01v8 at 1.62 V; 40 uA quiescent
xmn out gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* miller capacitors cm1, top plates on the gates
xcmp gp out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcmn gn out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF each, gm5 / cm1 near 2 mhz

* nested miller capacitor cm2 onto one integrator input, its twin to ground on the other
xcm2a nest_a out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcm2b nest_b vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* 2.9 pF, set by the step response so that the two paths cross without a slow tail

* wire loads
cw_out out vss 20f
.ends output_stage

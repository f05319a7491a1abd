.subckt output_stage vdd vss gp gn out nest_a nest_b

* class-ab pair
xmp out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
* lvt, the translinear loop cannot fit pfet_01v8 at 1.62 V; 40 uA quiescent
* l of 1 um raises the gate drive by 75 mV at ff and 105 C, which the cascoded mirror above gp needs
xmn out gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* miller capacitors cm1, top plates on the gates
xcmp gp out sky130_fd_pr__cap_mim_m3_1 w=11.55 l=11.55
xcmn gn out sky130_fd_pr__cap_mim_m3_1 w=11.55 l=11.55
* 0.27 pF each, gm5 / cm1 near 5.5 mhz, so the loop crosses over three times above the doublet

* nested miller capacitor cm2 onto one integrator input, its twin to ground on the other
xcm2a nest_a out sky130_fd_pr__cap_mim_m3_1 w=21.94 l=21.94
xcm2b nest_b vss sky130_fd_pr__cap_mim_m3_1 w=21.94 l=21.94
* 0.96 pF, cm2 / cm1 as before, so the doublet stays where it was and the slow tail shrinks with it
.ends output_stage

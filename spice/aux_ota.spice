.subckt aux_ota vdd vss ib inp inn outp outn cmo cmi

* bias from the 5 uA sunk at ib, 1 uA units
xmb0a ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0b ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0c ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0d ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0e ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* w of 8 um keeps the mirror ratios clear of the narrow-width shift; low density holds ib above 0.3 V at ss, 1.62 V and 0 C
xmb1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3 pb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode of the output sources, high overdrive for matching
xmb5 ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb6 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak diode, sits one overdrive above the cascodes and holds the folding nodes near 0.2 V
xmb7 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb8 pcas nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak lvt diode leaves about 0.45 V across the output sources

* tail and input pair, two units a side for the common-centroid quad
xmt1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt5 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a fold_a inp tail well sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=1 ad=87 as=87 pd=600.58 ps=600.58
xm1b fold_a inp tail well sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=1 ad=87 as=87 pd=600.58 ps=600.58
xm2a fold_b inn tail well sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=1 ad=87 as=87 pd=600.58 ps=600.58
xm2b fold_b inn tail well sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=1 ad=87 as=87 pd=600.58 ps=600.58
* deep weak inversion for gm4 of 50 uS at 2.5 uA; 600 um2 a side is the most area that stays under 1 pF a gate
* well from a filtered vdd: its body effect lifts the tail clear of the folding nodes at 0.03 V common mode,
* and the filter keeps supply steps at the chopping frequency off the body, where the pair's mismatch would split them unevenly
xrwell vdd well vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcwell well vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 1 mohm and 2 pF, a 2 us time constant against 0.5 us chopping periods

* folding sinks
xm3 fold_a nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 fold_b nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5 fold_a cmi vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 fold_b cmi vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.5 uA fixed and 1 uA under common-mode control, long l for matching; vdsat near 0.14 V leaves the folding nodes at 0.2 V

* cascodes and output sources
xm7 outn ncas fold_a vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 outp ncas fold_b vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 src_a pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 src_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 outn pcas src_a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12 outp pcas src_b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA a side; the sources take their gate from a diode on vdd, so their supply coupling stays near 1 uS

* common-mode reference, an nmos diode near its zero-tc density and a 3/4 divider
xmra refd ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrb refd ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrc refd ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrd refd refd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 0.8 V within 30 mV over process and temperature; an i*r reference would follow the 14 % sheet corners
xrr1 refd ref vss sky130_fd_pr__res_high_po w=0.35 l=190
xrr2 ref ref_m1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrr3 ref_m1 ref_m2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrr4 ref_m2 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xcr ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode error amplifier, two pairs against the reference
xmca cm_sa ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcb cm_sb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1 cm_dump outp cm_sa cm_sa sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 cmo ref cm_sa cm_sa sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 cm_dump outn cm_sb cm_sb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4 cmo ref cm_sb cm_sb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1 cm_dump cm_dump vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 uA at balance, mirrored 1:1 into each control sink
.ends aux_ota

* network, extracted by Magic
.subckt network a b gate vss
X0 a n1 vss sky130_fd_pr__res_high_po_0p35 l=10
X1 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=20
X2 n2 b vss sky130_fd_pr__res_high_po_0p35 l=10
X3 b n3 vss sky130_fd_pr__res_high_po_0p35 l=5
X4 n3 vss vss sky130_fd_pr__res_high_po_1p41 l=5
X5 gate n4 vss sky130_fd_pr__res_high_po_0p35 l=7
X6 n4 vss vss sky130_fd_pr__res_high_po_0p35 l=7
X7 vss n4 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 n1 gate 4e-15
C1 n2 vss 8e-15
C2 a gate 1e-15
C3 n1 n2 2e-15
C4 n1 a 2e-15
.ends network

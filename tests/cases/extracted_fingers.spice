* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g mid vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.5
X1 mid g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.0 as=0.2 ps=2.2 w=2 l=0.5
X2 mid b vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=3 l=0.5
X3 mid b vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=3 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.5 pd=12 as=0 ps=0 w=2 l=0.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X6 a b sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
C0 a vss 1.5f
C1 vss a 2.5f
C2 mid g 0.25f
C3 g g 3f
C4 a mid 1.2e-16
.ends cell

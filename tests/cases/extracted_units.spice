* three parallel units (one drawn the other way round), a wider one, a dummy and two wires
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.6 ps=4.6 w=2 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.0 as=0.58 ps=4.58 w=2 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.6 ps=4.6 w=2 l=1
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=501.2 ps=3.86k w=2 l=1
X5 d1 pg1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 a b 2.4e-14
Cw1 a g 4.3e-17
.ends cell

* tail, extracted: every unit on its own, one drawn the other way round, two dummies and wires
.subckt tail s1 s2 g0 g1 man1 vbt vss
X0 s1 g0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 s1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 vss g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 s2 g0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 s2 g1 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 s2 g1 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X6 g1 man1 vbt vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=12.4 ps=96.2 w=2 l=1
X9 s1 s2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 s1 s2 1.2e-15
C1 g1 vss 3.4e-16
.ends tail

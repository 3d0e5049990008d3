* tail DAC of two bits in two halves, with its gate switch and a MIM capacitor
.subckt tail s1 s2 g0 g1 man1 vbt vss
xta0 s1 g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta1 s1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xtb0 s2 g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb1 s2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xsw1 vbt man1 g1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc s1 s2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tail

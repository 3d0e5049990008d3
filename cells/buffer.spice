* buffer: unity-gain two-stage Miller amplifier into 5 pF

.subckt buffer inp inn out ibias vdd vss

* bias mirror, 5 uA in, long for matching
xmb  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmsf gate  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 5 uA a side in weak inversion, sets GBW with cc
xm1 d1   inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 out1 inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load mirror
* The follower xmf holds d1 one Vgs above the mirror gates. A plain diode leaves
* d1 near 0.46 V at ss_cold and puts xm1 in triode at the top of the swing.
xm3 d1   gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 out1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmf vdd  d1   gate vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage, 80 uA
* NMOS so that out1 sits one Vgs up. Moderate inversion keeps that Vgs high enough
* for xm2 at the ff_cold peak while gm stays well above the 5 pF pole.
xm6 out   out1  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 out   pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16

* Miller compensation, 1.2 pF with a zero resistor of about 2 kohm
xrz out1 mid vss sky130_fd_pr__res_high_po w=0.35 l=3
xcc mid  out sky130_fd_pr__cap_mim_m3_1 w=24 l=24 mult=1 m=1
.ends buffer

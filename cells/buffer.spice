* buffer: unity-gain two-stage Miller amplifier into 5 pF

.subckt buffer inp inn out ibias pd vdd vss

* bias mirror, 5 uA in
* Long for matching and wide for a low saturation voltage, which the tail and
* the follower sink need at ss_cold.
xmb  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xmsf gate  ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, 5 uA a side
* Gate area sets the flicker noise of the buffer and loads node y with about
* 0.25 pF. For a given area the long channel keeps Vgs up, which xm2 needs at
* the top of the swing.
xm1 d1   inn tail vss sky130_fd_pr__nfet_01v8 w=44 l=4 ad=12.76 as=12.76 pd=88.58 ps=88.58
xm2 out1 inp tail vss sky130_fd_pr__nfet_01v8 w=44 l=4 ad=12.76 as=12.76 pd=88.58 ps=88.58

* load mirror
* The follower xmf holds d1 one Vgs above the mirror gates. A plain diode leaves
* d1 near 0.46 V at ss_cold and puts xm1 in triode at the top of the swing.
* At a given current the load's flicker at the input falls as 1/L^2, so L is
* long. W/L near 1 keeps the gate high enough for xmsf at ss_cold.
xm3 d1   gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 out1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf vdd  d1   gate vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The local loop through xmf and xm3 crosses over at 60 to 90 MHz with under 20
* degrees of margin, because the mirror gates add a pole there. This capacitor
* brings the crossover down to 10 to 17 MHz.
xcd d1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1 m=1

* second stage, 50 uA
* NMOS so that out1, xm2's drain, sits one Vgs up. The worst case is fast
* transistors at 1.98 V and 85 C, where vcm is highest and both Vgs are
* lowest. W/L = 3 runs xm6 in strong inversion, nearer its zero temperature
* coefficient, and keeps xm2 95 mV out of triode at the peak there. More than
* 50 uA would put the supply current at code 55 over 0.6 mA.
xm6 out   out1  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 out   pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10

* Miller compensation, 2 pF with a zero resistor of about 19 kohm
* The narrow xm6 lowers the output pole, so the zero sits well below it to
* hold the phase margin. A larger Cc would also do, but it lowers the loop
* gain in band and takes up to 2 % off the top codes' cutoff.
xrz out1 mid vss sky130_fd_pr__res_high_po w=0.35 l=18
xcc mid  out sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1

* power-down: the bias mirror's gate to vss
xpdb ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends buffer

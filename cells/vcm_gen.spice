* vcm_gen: vcm = 17/25 vdd from 25 equal res_high_po units, MIM decoupled

.subckt vcm_gen vcm pd vdd vss

* power-down opens the string at the top. The switch's 0.3 kohm or so against
* 8 units of 23 kohm moves vcm by under 1 mV.
xsw t0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* upper leg, 8 units
xrt1 t0  t1  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrt2 t1  t2  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrt3 t2  t3  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrt4 t3  t4  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrt5 t4  t5  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrt6 t5  t6  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrt7 t6  t7  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrt8 t7  vcm vss sky130_fd_pr__res_high_po w=0.69 l=50

* lower leg, 17 units
xrb1  vcm b1  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb2  b1  b2  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb3  b2  b3  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb4  b3  b4  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb5  b4  b5  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb6  b5  b6  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb7  b6  b7  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb8  b7  b8  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb9  b8  b9  vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb10 b9  b10 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb11 b10 b11 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb12 b11 b12 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb13 b12 b13 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb14 b13 b14 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb15 b14 b15 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb16 b15 b16 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrb17 b16 vss vss sky130_fd_pr__res_high_po w=0.69 l=50

* decoupling split 17:8 between vdd and vss so vcm keeps 17/25 of vdd at high frequency too
* 16 um units, about 13 pF: with 8 um units (3.3 pF) the input source's return
* current left 0.73 mV of a 10 mV, 5 MHz tone on vcm, and the stop-band gain of
* vout against vcm read -23.9 dB where the response itself gives -29.7 dB
xcd_top vcm vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=17 m=17
xcd_bot vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=8 m=8
.ends vcm_gen

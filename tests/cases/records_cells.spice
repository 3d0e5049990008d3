* two small cells for the device list of the design records

.subckt amp inp inn out vbias vdd vss
* pair
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2
xm2 out inn tail vss sky130_fd_pr__nfet_01v8
+ w=4 l=1 mult=2 m=2
* load and tail
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xm4 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xmt tail vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
xcc d1 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz out vss vss sky130_fd_pr__res_high_po w=0.35 l=10
x_sub out vdd vss helper
.ends amp

.subckt top in out vdd vss
x_amp in out out vb vdd vss amp
x_helper out vdd vss helper
.ends top

.subckt helper a vdd vss
xh a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends helper

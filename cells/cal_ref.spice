* cal_ref: the calibration's step and reference levels, ratiometric to vdd, from res_high_po units

.subckt cal_ref vhi vstep vmid vlo calpd vdd vss

* The step vstep - vmid is one unit and the reference vhi - vmid and vmid - vlo
* five, so the integrator's gain at the threshold is a ratio of equal units.
* 2/16 units: 2.8 kohm each, 0.36 % body mismatch, and 90 units in all keep the
* taps near 55 kohm so that 8 pF resets within 4 us.
xsw t0 calpd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* upper leg, 24 units as three long devices
xrt1 t0 t1  vss sky130_fd_pr__res_high_po w=2 l=137.3
xrt2 t1 t2  vss sky130_fd_pr__res_high_po w=2 l=137.3
xrt3 t2 vhi vss sky130_fd_pr__res_high_po w=2 l=137.3

* reference section, equal units
xrh1 vhi h1    vss sky130_fd_pr__res_high_po w=2 l=16
xrh2 h1  h2    vss sky130_fd_pr__res_high_po w=2 l=16
xrh3 h2  h3    vss sky130_fd_pr__res_high_po w=2 l=16
xrh4 h3  vstep vss sky130_fd_pr__res_high_po w=2 l=16
xrs  vstep vmid vss sky130_fd_pr__res_high_po w=2 l=16
xrl1 vmid l1   vss sky130_fd_pr__res_high_po w=2 l=16
xrl2 l1   l2   vss sky130_fd_pr__res_high_po w=2 l=16
xrl3 l2   l3   vss sky130_fd_pr__res_high_po w=2 l=16
xrl4 l3   l4   vss sky130_fd_pr__res_high_po w=2 l=16
xrl5 l4   vlo  vss sky130_fd_pr__res_high_po w=2 l=16

* lower leg, 56 units as seven long devices
xrb1 vlo b1  vss sky130_fd_pr__res_high_po w=2 l=137.3
xrb2 b1  b2  vss sky130_fd_pr__res_high_po w=2 l=137.3
xrb3 b2  b3  vss sky130_fd_pr__res_high_po w=2 l=137.3
xrb4 b3  b4  vss sky130_fd_pr__res_high_po w=2 l=137.3
xrb5 b4  b5  vss sky130_fd_pr__res_high_po w=2 l=137.3
xrb6 b5  b6  vss sky130_fd_pr__res_high_po w=2 l=137.3
xrb7 b6  vss vss sky130_fd_pr__res_high_po w=2 l=137.3
.ends cal_ref

* cal_replica: ota_prog at the filter's DAC word on its own pair of capacitors

.subckt cal_replica inp inn out ca cb vbt rng man0 man1 man2 man3 man4 man5 man6 man7 calpd vdd vss

* the filter's own cell, on the shared exponent gate vbt, so that its gm
* follows the filter's OTAs in process, temperature and the exponent chain
x_rep inp inn out vbt rng man0 man1 man2 man3 man4 man5 man6 man7 calpd vdd vss ota_prog

* integrating capacitors, 10 units of the filter's 20 um MIM each (8.1 pF)
* Ten units keep the integration at 3 us or more at the 1 MHz word with a
* step gain of 5, and the output conductance's share of the result near 3 %.
xca ca vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=10 m=10
xcb cb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=10 m=10
.ends cal_replica

* biquad_core: two-integrator loop of four ota_prog on grounded MIM arrays

.subckt biquad_core vin vout vcm iref rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 pd vdd vss

* loop
x_in   vin vcm x vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd vss ota_prog
x_int1 vcm y   x vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd vss ota_prog
x_int2 x   vcm y vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd vss ota_prog
x_damp vcm y   y vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd vss ota_prog

* integrating capacitors, 20 um units (0.81 pF at tt)
* Q = sqrt(C2/C1) tracks over process. C1 takes five units more than twice
* C2 to make up for the excess phase of the OTAs: their drawn wiring lowered
* the second pole at the 10 kHz setting from 99 to 68 kHz, and the 6/4 pair
* units raised Q there from 0.731 to 0.748 at tt with C2 at 18 units.
xc1 x vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=39 m=39
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=17 m=17

* support blocks
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd vss bias
x_vcm  vcm pd vdd vss vcm_gen
x_buf  y vout vout ibuf pd vdd vss buffer

* estimated wire loads between the blocks, which are not drawn
* x, y and vbt run mostly inside the drawn OTAs, whose extracted netlist now
* carries that wiring (about 170 fF on each output, 35 fF on each input and
* 60 fF on vbt), so their estimates are gone
cw_vcm  vcm  vss 80f
cw_vout vout vss 30f
.ends biquad_core

* ac: cutoff and Q at the 1 MHz and 10 kHz settings and at the ends of the ranges
.option num_threads=1
.include $ROOT/cells/biquad_core.spice
.include $ROOT/rtl/fine_law.inc
.include $ROOT/benches/setting.inc
.include $ROOT/benches/nodeset.inc

Vdd vdd 0 {vdd}
Iref iref 0 5u

x_core vin vout vcm iref rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 pd vdd 0 biquad_core
Vsig src vcm dc 0 ac 1
Rsrc src vin 10k
Cload vout 0 5p

.control
* a settled transient, 4 ms, where Newton, gmin and source stepping fail:
* the default 10 us leaves the integrators far from vcm
optran 1 1 1 1u 4m 0
set wr_singlescale
set wr_vecnames

* 1 MHz setting
alterparam rngp = 1
alterparam manp = man_c54
alterparam expp = expo_c54
reset
op
let op_x = v(x_core.x) - v(vcm)
let op_y = v(x_core.y) - v(vcm)
echo "high 54 $&op_x $&op_y" >> op.txt
ac dec 100 10k 30meg
wrdata ac_1m.dat v(vout) v(vin)

* 10 kHz setting
alterparam rngp = 0
alterparam manp = man_c9
alterparam expp = expo_c9
reset
op
let op_x = v(x_core.x) - v(vcm)
let op_y = v(x_core.y) - v(vcm)
echo "low 9 $&op_x $&op_y" >> op.txt
ac dec 100 100 300k
wrdata ac_10k.dat v(vout) v(vin)

* bottom of the low range
alterparam rngp = 0
alterparam manp = man_c0
alterparam expp = expo_c0
reset
op
let op_x = v(x_core.x) - v(vcm)
let op_y = v(x_core.y) - v(vcm)
echo "low 0 $&op_x $&op_y" >> op.txt
ac dec 100 60 200k
wrdata ac_bottom.dat v(vout) v(vin)

* top of the high range
alterparam rngp = 1
alterparam manp = man_c63
alterparam expp = expo_c63
reset
op
let op_x = v(x_core.x) - v(vcm)
let op_y = v(x_core.y) - v(vcm)
echo "high 63 $&op_x $&op_y" >> op.txt
ac dec 100 15k 50meg
wrdata ac_top.dat v(vout) v(vin)
* reference codes of the ratio table, untrimmed
alterparam rngp = 0
alterparam manp = man_c55
alterparam expp = expo_c55
reset
op
let op_x = v(x_core.x) - v(vcm)
let op_y = v(x_core.y) - v(vcm)
echo "low 55 $&op_x $&op_y" >> op.txt
ac dec 100 3k 600k
wrdata ac_ref_low.dat v(vout) v(vin)

alterparam rngp = 1
alterparam manp = man_c7
alterparam expp = expo_c7
reset
op
let op_x = v(x_core.x) - v(vcm)
let op_y = v(x_core.y) - v(vcm)
echo "high 7 $&op_x $&op_y" >> op.txt
ac dec 100 3k 600k
wrdata ac_ref_high.dat v(vout) v(vin)
.endc
.end

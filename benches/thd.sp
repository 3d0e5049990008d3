* thd: 200 mVpp at vout, 200 kHz, 1 MHz setting, through 10 kohm
.option num_threads=1
.include $ROOT/cells/biquad_core.spice
.include $ROOT/rtl/fine_law.inc
.include $ROOT/benches/setting.inc
.include $ROOT/benches/nodeset.inc
.param rngp = 1 manp = man_c54 expp = expo_c54
.param amp = 0.1

Vdd vdd 0 {vdd}
Iref iref 0 5u

x_core vin vout vcm iref rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 pd vdd 0 biquad_core
Vsig src vcm dc 0 ac 1 sin(0 {amp} 200k 0 0 0)
Rsrc src vin 10k
Cload vout 0 5p

.control
* a settled transient, 4 ms, where Newton, gmin and source stepping fail:
* the default 10 us leaves the integrators far from vcm
optran 1 1 1 1u 4m 0
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* operating point
op
let op_x = v(x_core.x) - v(vcm)
let op_y = v(x_core.y) - v(vcm)
echo "high 54 $&op_x $&op_y" > op.txt

* scale the drive for exactly 100 mV peak at vout
ac lin 1 200k 200k
let gain = abs(v(vout) - v(vcm))
let drive = 0.1/gain
set drivevalue = "$&drive"
alterparam amp = $drivevalue
reset

tran 2n 40u 18u 2n
wrdata thd.dat v(vout) v(vcm)
echo "drive_v = $drivevalue"
.endc
.end

* idd: supply current at the 1 MHz setting and one code above it, quiet, from a transient after power-up
.option num_threads=1
.include $ROOT/cells/biquad_core.spice
.include $ROOT/rtl/fine_law.inc
.include $ROOT/benches/setting.inc
.include $ROOT/benches/nodeset.inc
.param rngp = 1 manp = man_c54 expp = expo_c54

Vdd vdd 0 pwl(0 0 2u {vdd})
Iref iref 0 5u

x_core vin vout vcm iref rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 pd vdd 0 biquad_core
Rsrc vcm vin 10k
Cload vout 0 5p

.control
* a settled transient, 4 ms, where Newton, gmin and source stepping fail:
* the default 10 us leaves the integrators far from vcm
optran 1 1 1 1u 4m 0
tran 10n 30u 0 20n
meas tran idd_avg avg i(Vdd) from=20u to=30u
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"

* integrators settled at vcm
meas tran op_x avg v(x_core.x) from=20u to=30u
meas tran op_y avg v(x_core.y) from=20u to=30u
meas tran op_cm avg v(vcm) from=20u to=30u
let op_dx = op_x - op_cm
let op_dy = op_y - op_cm
echo "high 54 $&op_dx $&op_dy" > op.txt

* one code up, where a typical part trimmed by one code runs
alterparam manp = man_c55
alterparam expp = expo_c55
reset
tran 10n 30u 0 20n
meas tran idd_avg avg i(Vdd) from=20u to=30u
let idd_code55_ma = -idd_avg*1e3
echo "idd_code55_ma = $&idd_code55_ma"
meas tran op_x avg v(x_core.x) from=20u to=30u
meas tran op_y avg v(x_core.y) from=20u to=30u
meas tran op_cm avg v(vcm) from=20u to=30u
let op_dx = op_x - op_cm
let op_dy = op_y - op_cm
echo "high 55 $&op_dx $&op_dy" >> op.txt
.endc
.end

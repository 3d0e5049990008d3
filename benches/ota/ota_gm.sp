* ota_gm: transconductance, idle current and offset of ota_prog at one DAC word
* The word is the 1 MHz setting's, fine code 54 of the law in the high range;
* another code's word is read the same way.
.option num_threads=1

Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}

* control word from the law
.include $ROOT/rtl/fine_law.inc
.include $ROOT/benches/setting.inc

* exponent reference and common mode from their own supply, so i(Vdd) is the OTA alone
Iref iref 0 5u
x_bias iref vbt exp0 exp1 exp2 ibuf pd vaux 0 bias
Vbuf ibuf 0 0.7
x_vcm vcm pd vaux 0 vcm_gen

* inputs at vcm, output held at 0.68 vdd
Vin inp vcm dc 0 ac 1
x_ota inp vcm out vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd 0 ota_prog
Vout out 0 {0.68*vdd}

.control
save all
alterparam rngp = 1
alterparam manp = man_c54
alterparam expp = expo_c54
reset

* idle currents from a quiet transient
tran 10n 4u
meas tran idd_avg avg i(Vdd) from=2u to=4u
meas tran iout_avg avg i(Vout) from=2u to=4u
set idd_value = "$&idd_avg"
set iout_value = "$&iout_avg"

* small-signal transconductance, positive from inp to out
ac dec 1 1k 1k
let gm = real(i(Vout))
let voffset = $iout_value/gm
let idd_ota = -$idd_value
let gm_us = gm*1e6
echo "gm_us = $&gm_us"
echo "idd = $&idd_ota"
echo "voffset = $&voffset"
.endc
.end

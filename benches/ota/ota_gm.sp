* ota_gm: transconductance, idle current and offset of ota_prog at one DAC word
* The word is the 1 MHz setting's: fine code 54 of the law, high range, man 152, exp 6.
.option num_threads=1
.param rng=1 man=152 expo=6

Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}

* control word
Vrng  rng  0 {vdd*rng}
Vman0 man0 0 {vdd*(floor(man/1)-2*floor(man/2))}
Vman1 man1 0 {vdd*(floor(man/2)-2*floor(man/4))}
Vman2 man2 0 {vdd*(floor(man/4)-2*floor(man/8))}
Vman3 man3 0 {vdd*(floor(man/8)-2*floor(man/16))}
Vman4 man4 0 {vdd*(floor(man/16)-2*floor(man/32))}
Vman5 man5 0 {vdd*(floor(man/32)-2*floor(man/64))}
Vman6 man6 0 {vdd*(floor(man/64)-2*floor(man/128))}
Vman7 man7 0 {vdd*(floor(man/128)-2*floor(man/256))}
Vexp0 exp0 0 {vdd*(floor(expo/1)-2*floor(expo/2))}
Vexp1 exp1 0 {vdd*(floor(expo/2)-2*floor(expo/4))}
Vexp2 exp2 0 {vdd*(floor(expo/4)-2*floor(expo/8))}

* exponent reference and common mode from their own supply, so i(Vdd) is the OTA alone
Iref iref 0 5u
x_bias iref vbt exp0 exp1 exp2 ibuf vaux 0 bias
Vbuf ibuf 0 0.7
x_vcm vcm vaux 0 vcm_gen

* inputs at vcm, output held at 0.68 vdd
Vin inp vcm dc 0 ac 1
x_ota inp vcm out vbt rng man0 man1 man2 man3 man4 man5 man6 man7 vdd 0 ota_prog
Vout out 0 {0.68*vdd}

.control
save all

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

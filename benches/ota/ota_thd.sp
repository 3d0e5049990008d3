* ota_thd: output-current distortion of ota_prog, 100 mV peak at 200 kHz on inp
.option num_threads=1
.param rng=1 man=144 expo=6
.param amp=0.1 freq=200k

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

Iref iref 0 5u
Vpd pd 0 0
x_bias iref vbt exp0 exp1 exp2 ibuf pd vaux 0 bias
Vbuf ibuf 0 0.7
x_vcm vcm pd vaux 0 vcm_gen

* drive through 10 kohm onto a filter-like node of 15 pF, inn on vcm
* The generator is ground-referenced because the node capacitor returns to ground, not to vcm.
Vsig src 0 dc {0.68*vdd} sin({0.68*vdd} {amp} {freq})
Rsrc src inp 10k
Cnode inp 0 15p
x_ota inp vcm out vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd 0 ota_prog

* output held at 0.68 vdd, the current is the signal
Vout out 0 {0.68*vdd}

.control
option reltol=1e-5 abstol=1e-13
tran 5n 25u 0 5n
linearize i(Vout) v(inp) v(vcm)
let vin = v(inp) - v(vcm)
fourier 200k vin i(Vout)
.endc
.end

* gm_alone: transconductance of ota_prog alone at the 1 MHz word, for its own sign-off
* The word is fine code 54 of the law, high range, which is at exponent 6. At exp 6 the
* bias block sends 3 uA (1 uA x 3/8 x 8) into 16 of its 2/1 diode units; the
* bench does the same with a kit diode, so no undrawn block is simulated.
.option num_threads=1

Vdd vdd 0 {vdd}
* mantissa and range from the law; the exponent lines that setting.inc also
* drives are left open, because the diode below stands for exponent 6
.include $ROOT/rtl/fine_law.inc
.include $ROOT/benches/setting.inc

* exponent gate: 3 uA into 16 units, as in bias at exp 6
Ivbt vdd vbt 3u
xdiode vbt vbt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16

* inputs at vcm = 0.68 vdd (as vcm_gen gives), output held there too
Vcm vcm 0 {0.68*vdd}
Vin inp vcm dc 0 ac 1
x_ota inp vcm out vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd 0 ota_prog
Vout out 0 {0.68*vdd}

.control
alterparam rngp = 1
alterparam manp = man_c54
alterparam expp = expo_c54
reset
op
let iout = i(Vout)
set iout_value = "$&iout"
ac lin 1 1k 1k
let gm_us = real(i(Vout))*1e6
let voffset_mv = $iout_value/real(i(Vout))*1e3
echo "gm_us = $&gm_us"
echo "voffset_mv = $&voffset_mv"
.endc
.end

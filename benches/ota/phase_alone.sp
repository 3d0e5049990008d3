* phase_alone: excess phase of ota_prog's transconductance at 1 MHz, at the 1 MHz word
* The word and the exponent gate are those of gm_alone (fine code 54, high range,
* exponent 6 from a kit diode). The phase is that of the output short-circuit
* current against the input voltage, 0 for an ideal transconductor and negative
* for a lag.
.option num_threads=1

Vdd vdd 0 {vdd}
.include $ROOT/rtl/fine_law.inc
.include $ROOT/benches/setting.inc

* exponent gate: 3 uA into 16 units, as in bias at exp 6
Ivbt vdd vbt 3u
xdiode vbt vbt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16

* inputs and output at vcm = 0.68 vdd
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

* The phase at 1 kHz must be near zero. A sign or polarity error puts it near
* 180 degrees, which would otherwise read as a small lead at 1 MHz.
ac lin 1 1k 1k
let phase_1k = 180/pi*ph(i(Vout))
if abs(phase_1k) > 1
  echo "phase_alone: phase at 1 kHz is $&phase_1k degrees"
  quit 1
end
ac lin 1 1meg 1meg
let gm_1mhz_us = abs(i(Vout))*1e6
let excess_phase_deg = 180/pi*ph(i(Vout))
echo "gm_1mhz_us = $&gm_1mhz_us"
echo "excess_phase_deg = $&excess_phase_deg"
.endc
.end

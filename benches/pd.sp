* pd: supply current in power-down and wake-up at the 1 MHz setting
.option num_threads=1
.include $ROOT/cells/biquad_core.spice
.include $ROOT/rtl/fine_law.inc
.include $ROOT/benches/nodeset.inc

* The logic forces the DAC word to zero in power-down and restores it as pd
* falls, and the reference is off in power-down and back 10 us before pd falls.
.param ton = 20u toff = 220u tedge = 10n
.param mw = man_c54 ew = expo_c54
.func bit(word, index) = {floor(word/2**index) - 2*floor(word/2**(index+1))}

Vdd vdd 0 {vdd}
Iref iref 0 pwl(0 5u {ton} 5u {ton+tedge} 0 {toff-10u} 0 {toff-10u+tedge} 5u)
Vpd pd 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
Vrng rng 0 {vdd}
Vman0 man0 0 pwl(0 {vdd*bit(mw, 0)} {ton} {vdd*bit(mw, 0)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(mw, 0)})
Vman1 man1 0 pwl(0 {vdd*bit(mw, 1)} {ton} {vdd*bit(mw, 1)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(mw, 1)})
Vman2 man2 0 pwl(0 {vdd*bit(mw, 2)} {ton} {vdd*bit(mw, 2)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(mw, 2)})
Vman3 man3 0 pwl(0 {vdd*bit(mw, 3)} {ton} {vdd*bit(mw, 3)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(mw, 3)})
Vman4 man4 0 pwl(0 {vdd*bit(mw, 4)} {ton} {vdd*bit(mw, 4)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(mw, 4)})
Vman5 man5 0 pwl(0 {vdd*bit(mw, 5)} {ton} {vdd*bit(mw, 5)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(mw, 5)})
Vman6 man6 0 pwl(0 {vdd*bit(mw, 6)} {ton} {vdd*bit(mw, 6)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(mw, 6)})
Vman7 man7 0 pwl(0 {vdd*bit(mw, 7)} {ton} {vdd*bit(mw, 7)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(mw, 7)})
Vexp0 exp0 0 pwl(0 {vdd*bit(ew, 0)} {ton} {vdd*bit(ew, 0)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(ew, 0)})
Vexp1 exp1 0 pwl(0 {vdd*bit(ew, 1)} {ton} {vdd*bit(ew, 1)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(ew, 1)})
Vexp2 exp2 0 pwl(0 {vdd*bit(ew, 2)} {ton} {vdd*bit(ew, 2)} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd*bit(ew, 2)})

x_core vin vout vcm iref rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 pd vdd 0 biquad_core
Rsrc vcm vin 10k
Cload vout 0 5p

.control
* a settled transient, 4 ms, where Newton, gmin and source stepping fail:
* the default 10 us leaves the integrators far from vcm
optran 1 1 1 1u 4m 0
set wr_singlescale
set wr_vecnames
tran 10n 300u 0 20n
meas tran idd_pd avg i(Vdd) from=190u to=210u
let pd_current_ua = -idd_pd*1e6
echo "pd_current_ua = $&pd_current_ua"
wrdata pd.dat v(vout) v(vcm) v(pd)
.endc
.end

* ota_step: step response of ota_prog alone, to show its level-shift loops settle without ringing
.option num_threads=1
.include $ROOT/rtl/fine_law.inc
.include $ROOT/benches/setting.inc

Vdd vdd 0 {vdd}
Iref iref 0 5u
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd 0 bias
Vbuf ibuf 0 0.7
x_vcm vcm pd vdd 0 vcm_gen

* 4 mV input step with a 10 ns edge through 1 kohm, output held at 0.68 vdd
Vstep src vcm pwl(0 0 5u 0 5.01u 4m)
Rsrc src inp 1k
x_ota inp vcm out vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd 0 ota_prog
Vout out 0 {0.68*vdd}

.control
* both extremes go out, so that both sides of the overshoot row are judged
let smallest = 1e6
let largest = -1e6
foreach rng 1 0
  foreach code 0 63
    alterparam rngp = $rng
    alterparam manp = man_c$code
    alterparam expp = expo_c$code
    reset
    tran 5n 60u 0 20n
    meas tran i_before avg i(Vout) from=3u to=5u
    meas tran i_after avg i(Vout) from=50u to=60u
    let settled = (i(Vout) - i_before)/(i_after - i_before)
    meas tran peak max settled from=5u to=60u
    let overshoot = 100*(peak - 1)
    echo "range bit $rng, code $code: overshoot $&overshoot %"
    if overshoot < smallest
      let smallest = overshoot
    end
    if overshoot > largest
      let largest = overshoot
    end
    destroy all
  end
end
echo "overshoot_pct = $&smallest"
echo "overshoot_pct = $&largest"
.endc
.end

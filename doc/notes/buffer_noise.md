# Buffer noise

The buffer follows node y at unity gain, so its input-referred noise reaches the output in full and adds to the filter's own. With its input on an ideal source at 0.68 vdd, the buffer's output noise must stay at or below 10 uV rms from 10 Hz to 10 kHz and 40 uV rms from 10 Hz to 1 MHz at tt and ss_cold.

## Cause

The first cut used a 10/0.5 NMOS input pair and a 5/1 PMOS load. It gave 44 uV in the 10 kHz band and 74 uV in the 1 MHz band at tt. Nearly all of it was flicker noise. Each pair device gave 30 uV and each load device 7 to 8 uV in the 10 kHz band, while the bias mirrors, the follower and the second stage gave under 1 uV each. With only 5 um² of gate per pair device, flicker still led well above 100 kHz.

## Fix

Flicker at the input falls roughly as 1/(WL) for the pair, and a sweep of pair sizes at 5 uA followed that closely. The pair's gate also loads node y, at about 1.4 fF per um² of gate in this bias, so the area is held near 180 um² per device. For a given area we take the longer channel, because a wide short pair lowers Vgs and takes drain voltage from xm2 at the ff_cold peak.

For the load, flicker referred to the input falls as 1/L² at a given current, whatever the width. The load therefore went to L = 4. Its W/L stays near 1, because a narrower device raises Vsg and pulls the mirror gates down until xmsf runs out of drain voltage at ss_cold. The bias mirrors were widened to 8/2 for the same reason, which also gives the tail more room.

| Device | Before | After | Reason |
| --- | --- | --- | --- |
| xm1, xm2 | 10/0.5 | 44/4 | pair flicker, 0.25 pF on node y |
| xm3, xm4 | 5/1 | 4/4 | load flicker |
| xmb, xmt, xmsf, xmpb | 2/2 | 8/2 | saturation voltage at ss_cold |
| xm6 | 8/0.5 | 6/0.5 | out1 higher for xm2 at ff_cold |
| xcd | none | MIM 12 x 12, 0.30 pF | damps the mirror loop |
| xcc | MIM 24 x 24, 1.17 pF | MIM 30 x 30, 1.82 pF | phase margin with xcd |
| xrz | l = 3, 3.9 kohm | l = 10, 10.9 kohm | phase margin with xcd |

Widths and lengths are in um, and capacitor and resistor values are at tt. The follower xmf and the second-stage current source are unchanged, and so is the supply current.

After the change the pair gives 5.6 uV per device and the load 2.8 to 3.0 uV per device in the 10 kHz band at tt. In the 1 MHz band the pair's thermal noise now leads with 17 uV per device, and only more pair current would lower it.

## Mirror loop

The follower xmf and xm3 form a local loop with about 45 dB of gain at 1 MHz. Breaking it at the follower gate, with the same inductor and capacitor probe as the loop-gain bench, showed that the first cut already crossed over at 450 to 570 MHz with only 16 to 24 degrees of phase margin. The main loop's phase margin does not show this. The longer load adds gate capacitance and pushed that margin below 20 degrees at 60 to 90 MHz, and one trial load of 6/4 oscillated outright at ff_cold, where its THD read -40 dBc.

The capacitor xcd from d1 to vss brings the local crossover down to 10 to 17 MHz with 57 to 64 degrees. The mirror pole then sits near the main loop's crossover, so Cc and the zero resistor were raised to restore the main phase margin. The bench buffer_mirror.sp shows the same loop as the rise of the impedance at d1 above its 1 MHz value. It was 16 to 19 dB at 260 to 360 MHz before and is 3 to 4 dB at 7 to 16 MHz now.

## Results

Noise is integrated at the output from 10 Hz. THD is for the buffer alone at 100 mV peak and 200 kHz around 0.68 vdd. Supply current is the buffer's current from vdd plus the 5 uA into ibias. The headroom margin is the smallest Vds less the saturation voltage (at least 4 UT) of any input-stage device (xm1 to xm4, xmt, xmf, xmsf) over vcm +- 100 mV. Input capacitance is measured at 100 kHz with the loop closed.

Before:

| Corner | Noise 10 kHz (uV) | Noise 1 MHz (uV) | PM (deg) | UGF (MHz) | THD (dBc) | Supply (uA) | Margin (mV) | Cin (pF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 43.7 | 74.4 | 74.0 | 12.8 | -62.3 | 101.9 | 101 (xm2) | 0.009 |
| ss_hot | 45.3 | 78.5 | 76.6 | 10.1 | -68.0 | 100.8 | 127 (xmt) | 0.009 |
| ff_cold | 43.1 | 71.9 | 71.9 | 16.5 | -55.1 | 102.7 | 48 (xm2) | 0.009 |
| ss_cold | 42.9 | 71.7 | 80.7 | 13.3 | -76.6 | 98.4 | 123 (xmt) | 0.009 |

After:

| Corner | Noise 10 kHz (uV) | Noise 1 MHz (uV) | PM (deg) | UGF (MHz) | THD (dBc) | Supply (uA) | Margin (mV) | Cin (pF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 8.9 | 29.3 | 79.1 | 9.5 | -71.5 | 102.4 | 113 (xm2) | 0.249 |
| ss_hot | 9.6 | 34.7 | 83.5 | 7.4 | -78.4 | 101.2 | 136 (xmsf) | 0.248 |
| ff_cold | 8.3 | 23.6 | 74.3 | 12.8 | -61.0 | 103.4 | 54 (xm2) | 0.261 |
| ss_cold | 8.3 | 24.3 | 86.8 | 11.5 | -79.6 | 97.9 | 65 (xmsf) | 0.256 |

The noise figures come from buffer_noise.sp, THD from buffer_thd.sp, supply current, margins and input capacitance from buffer_op.sp, all in benches/buffer, and the phase margin from the buffer loop-gain bench benches/buffer.sp. Each deck runs with a corner header and the bias and buffer cells in front. Note that ss_hot, where the rule does not apply, comes closest to the 10 kHz limit. The second stage and the zero resistor were later changed for headroom at 1.98 V and 85 C, and Buffer input headroom, section 1.98 V at 85 C, gives the present figures.

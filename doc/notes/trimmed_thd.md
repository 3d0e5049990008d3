# THD and tail headroom at the trimmed 1 MHz code

The locked THD row runs every corner at code 54, the typical 1 MHz code. A trimmed part runs elsewhere: the trim returns code 47 for 1 MHz at ff_cold and code 60 or 61 at ss_hot. The rows `thd_trimmed_1mhz` and `tail_headroom_mv` (benches/trimmed.py) hold the filter there, and neither is met yet.

## Cause

At a fixed trimmed Gm the pair's effective overdrive scales as Gm / (mu Cox W/L). Gm itself follows the capacitors (+/-15 %), and mobility falls by about 1.9 times from -40 to 85 C, so one pair geometry spreads its overdrive about three times between ff_cold and ss_hot.

- At ff_cold, code 47, x_in's pair carries 14.2 uA a side at gm/Id 11.7 (2 Id / gm = 0.17 V). The third harmonic of every OTA follows (A / Vov)^2 / 32 and gives -36 dBc at the output (H3 -36.1, H2 -46.8).
- At ss_hot, code 61, the pair carries 57 uA a side at 2 Id / gm = 0.56 V, its sources sit at 87 mV, and every tail unit that is on is 37 mV inside the 4 UT floor of 123 mV. The second harmonic leads (H2 -38.6 dBc), and the supply draws 1.07 mA.

Figures from scratch runs of the filter with the extracted ota_prog of b85375f and the law of that commit (transient at 200 kHz, 100 mV peak at vout).

## Attempts

Each attempt was a schematic variant run at the code nearest 1 MHz at each corner, THD as above.

| Attempt | ff_cold | ss_hot | tt | ss_cold | Result |
|---|---|---|---|---|---|
| Drawn design (schematic), for reference | code 47, -36.0 dBc | code 60, -40.6 dBc | code 54, -46.7 dBc | code 54, -43.6 dBc | ff_cold misses |
| 1. vcm at 18/25 vdd, tails 40 mV higher | code 47, -33.8 dBc (buffer H2 -38.9) | code 61, -32.5 dBc | -44.3 dBc | -43.1 dBc | worse at both ends: the buffer's input stage leaves its window at ff_cold, and at ss_hot the mirror outputs near vdd limit the swing |
| 2. pair W/L 2 (5/5 units) | code 51, -43.7 dBc | code 63 reaches only 905 kHz, -37.2 dBc, tails at 40 mV | code 58, 0.84 mA | code 57, -48.8 dBc | ff_cold met, but the range no longer reaches 1 MHz at ss_hot, and the typical 1 MHz setting draws 0.84 mA against 0.6 mA |
| 3. pair W/L 3 at four times the area (6/4 units) | code 47, -36.1 dBc | code 60, -40.8 dBc | code 53, -45.1 dBc | code 53, -42.2 dBc | no change at the trimmed codes; kept for the 10 kHz noise (60 to 48 uV at ss_cold) |

The three attempts show the trade. Any single pair geometry that is linear enough at ff_cold needs more overdrive still at ss_hot, where the tails and the mirrors have no room at 1.62 V.

## Next step

The spread can be taken out of the overdrive only if Gm changes at a fixed tail current over the codes where 1 MHz lands (47 to 61). The triode degeneration does that: the pair behaves as a plain pair whose output is scaled by k/(1+k) (k the triode-to-input W/L ratio), at every inversion level in the EKV model, so a change of k moves Gm by a ratio that the corner barely moves. The supply row fixes the typical part at k = 3 and its present current. At that current the fast cold part needs k/(1+k) about 0.69 times the typical 0.75, so k near 1, and the slow hot part about 1.37 times, so k of 15 or more with a little more current. The overdrive then spreads only with mobility, sqrt(2.1) = 1.45 times, against three times today.

A prototype checked this on the schematic, with the triode devices' unit count set by hand in place of switched segments (no switch parasitics), at the tail word of code 54 (scratch runs of this commit's cells):

| Corner | k | Cutoff | THD | Tail sources | Supply |
|---|---|---|---|---|---|
| ff_cold | 1 (2 units) | 918 kHz | -42.8 dBc (H3 -43.7) | 447 mV | 0.557 mA |
| ss_hot | 30 (60 units) | 895 kHz | -41.6 dBc (H2 -41.8) | 235 mV | 0.531 mA |

Both parts sit a code or two under 1 MHz, and both meet -40 dBc, where one geometry gives -34 and -39 dBc at their trimmed codes. Building it needs gate switches on thermometer segments of the triode devices (an on segment's gate on its input, an off one's on vss), their control bits from the law in biquad_ctrl, a law generator that chooses the segment count with the DAC word so that each code still steps 5.2 % at tt, the layout rows, and the ratio tables and model from the new block. That is the plan for these two rows.

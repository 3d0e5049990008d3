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

The spread can be taken out of the overdrive only if Gm changes at a fixed tail current over the codes where 1 MHz lands (47 to 61). The triode degeneration does that exactly: the pair behaves as a plain pair whose output is scaled by k/(1+k), at every inversion level, so switching triode units on the input gates changes Gm by a ratio that no corner moves. A thermometer of triode segments that takes k from about 1 to 10 over those codes at one tail current would hold the tail current, and with it the overdrive, within sqrt(2.1) = 1.45 times from ff_cold to ss_hot (mobility alone), against three times today. That needs gate switches on the segments, their control bits in the law and in biquad_ctrl, a law generator that chooses the segment count with the DAC word, and the layout rows. It is the plan for these two rows.

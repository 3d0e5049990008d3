# Largest code step at the top of the high range at ss_cold

With ota_prog extracted and placed back, the largest code step is 6.29 % at ss_cold, against 6 %, between high-range codes 61, 62 and 63 (6.29 and 6.28 %; steps bench, `signoff run signoff/biquad.toml`). The other corners stay at or under 5.67 %, and every other step at ss_cold is under 5.7 %. Before the layout the schematic gave 5.76 % at ss_cold.

ota_prog alone at ss_cold (benches/ota/ota_gm.sp at the words of codes 59 to 63, extracted) gives Gm steps of 4.37, 4.18, 3.98 and 4.67 %: the OTA compresses at the top words, where each half of the degenerated pair runs on about 50 to 80 uA (6 uA into 16 diode units at exponent 7, times the mantissa over 16). The filter's cutoff there grows faster than the OTA's Gm, so the extra comes from the filter, not from the law.

Q at the top codes (an .ac of the filter at codes 54 to 63 with the ac bench's fit, extracted ota_prog, signoff sim of a scratch deck, not committed):

| Code | 59 | 60 | 61 | 62 | 63 |
|---|---|---|---|---|---|
| Q at tt | 0.691 | 0.689 | 0.687 | 0.684 | 0.682 |
| Q at ss_hot | 0.688 | 0.687 | 0.685 | 0.684 | 0.683 |
| Q at ss_cold | 0.703 | 0.709 | 0.724 | 0.747 | 0.784 |

At ss_cold Q rises by 0.08 over the last four codes, and the -3 dB frequency of a response with more peaking grows faster than its pole frequency. That accounts for the large steps. What makes Q rise has not been measured. A likely cause is the operating point found for the offset (doc/notes/layout.md): at the top words at ss_cold, each mirror's ten output units run at about 1.4 V of source-gate voltage, near triode. The OTAs' output conductance and gain then depend on their output voltage, and the damping OTA's output y sits up to 38 mV from vcm there (ac bench, ss_cold).

## Attempts

1. Mirror 3's lower devices 48/1 in place of 32/1, which lowers n3 further (schematic, steps at ss_cold): the two largest steps fell from 6.54 and 6.42 % to 6.36 and 6.05 %. Not enough, and the larger devices lower the second pole at the 10 kHz setting, so it was not kept.
2. Both capacitors one step smaller (C1 37, C2 17 units) with the law anchored again at 130.1 uS, which cuts the tail current at code 54 by 11 % (man 135 in place of 152 at exponent 6) and the supply current from 0.580 to 0.532 mA (extracted): the largest step was 6.31 %, and dr_10khz fell to 49.98 dB at ss_cold against 50 dB. Not kept.
3. The high range's input and output units of each PMOS mirror doubled, 20 each, with 180 range units so that the low range keeps its ratio of ten (schematic, scratch copy, not committed). At ss_cold Q stays between 0.688 and 0.708 over codes 54 to 63, and the largest step over those codes is 5.95 % (the other codes were not run). But the larger gate load on the mirror gates made the level-shift loops ring: ota_step gave 32.4 % overshoot at ss_hot (10.3 % at ss_cold), against 15 %. Not kept.

Next: attempt 3 with the level-shift loops compensated again for the doubled gate load (the 30 um MIM from each pair drain to its mirror gates, and the range switches), then place it in the layout, which needs eight more rows of 4/2 units.

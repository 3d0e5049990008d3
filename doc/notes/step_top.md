# Largest code step at the top of the high range at ss_cold

With ota_prog extracted and placed back, the largest code step is 6.29 % at ss_cold, against 6 %, between high-range codes 61, 62 and 63 (6.29 and 6.28 %; steps bench, `signoff run signoff/biquad.toml`). The other corners stay at or under 5.67 %, and every other step at ss_cold is under 5.7 %. Before the layout the schematic gave 5.76 % at ss_cold.

ota_prog alone at ss_cold (benches/ota/ota_gm.sp at the words of codes 59 to 63, extracted) gives Gm steps of 4.37, 4.18, 3.98 and 4.67 %: the OTA compresses at the top words, where the degenerated pair runs on 70 to 80 uA per half. The filter's cutoff there grows faster than the OTA's Gm, so the extra comes from the filter, not from the law. A rise of Q at the top codes, where the cutoff comes near poles that do not scale with the code, would do it; that has not been measured yet.

## Attempts

1. Mirror 3's lower devices 48/1 in place of 32/1, which lowers n3 further (schematic, steps at ss_cold): the two largest steps fell from 6.54 and 6.42 % to 6.36 and 6.05 %. Not enough, and the larger devices lower the second pole at the 10 kHz setting, so it was not kept.
2. Both capacitors one step smaller (C1 37, C2 17 units) with the law anchored again at 130.1 uS, which cuts the tail current at every code by about 20 % (extracted): the largest step was 6.31 %, and dr_10khz fell to 49.98 dB at ss_cold against 50 dB. Not kept.

Next: measure Q at codes 58 to 63 at ss_cold, and if it rises there, move the pole that does not scale (the buffer's, or the OTAs' wiring) or take the rise into the law's top codes.

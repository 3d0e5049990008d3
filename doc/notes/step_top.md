# Largest code step at the top of the high range at ss_cold

The row is met since the fifth attempt below. The history follows.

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

An operating-point check of the schematic filter at ss_cold, high-range code 63 (every device's Vds against the larger of its Vdsat and 4 UT, in all four OTAs) then found the device that sets it. Mirror 2's output units (xp2_out) have 220 to 226 mV of Vsd against a Vdsat of 242 to 253 mV, because n3 sits two NMOS Vgs (1.40 V) above vss. Mirror 2 then passes 6 to 7 % less current than it takes in, and that offset puts y 37 mV from vcm. Mirror 1's output units keep 480 mV or more. On the schematic, Q at code 63 is 0.777 and the largest step 6.53 %.

4. Mirror 3's two cascodes (xn3_c, xn3_oc) as low-Vt devices of the same size, which lowers n3 by about 0.13 V at ss_cold and leaves xp2_out 348 mV against 243 mV. On the schematic this met every target at every corner, with no added device or current: largest step 5.56, 5.64, 5.68 and 5.68 % (tt, ss_hot, ff_cold, ss_cold), Q at codes 59 to 63 at ss_cold 0.691 to 0.693, ota_step 3.96, 11.47, 5.24 and 4.25 %, idd 0.5805 mA, thd at ss_cold -43.3 dBc, and Q over the 20 mismatch samples 0.681 to 0.700 (1 MHz) and 0.702 to 0.742 (10 kHz). It is not kept, because the specification builds the circuits on nfet_01v8 and pfet_01v8, and the low-Vt device is neither.

Other variants of attempt 3 on the schematic, with ota_step at ss_hot and the largest step over high-range codes 54 to 63 at ss_cold: a 42 um MIM in place of 30 um gave 20.4 % and 5.93 %; range switches of four 4/0.15 units on each side gave 19.7 %; follower sinks of 8 units gave 17.4 %. Wide switches together with the 42 um MIM settle (9.98 % at ss_hot, 3.77 % at ss_cold; tt and ff_cold were not run) with a top step of 5.94 %, at the cost of 220 more 4/2 units in each OTA and about twice the MIM area. PMOS units of 4/1 in the same gate area put the mirror input sides in the low range into triode at ss_hot (93 mV against 123 mV).

5. Mirror 3's two cascodes in a p-well of their own, isolated by deep n-well and tied to a3, which takes the body effect off them as the low-Vt device does, on nfet_01v8. On the schematic at ss_cold the largest step over high-range codes 54 to 63 was 5.54 %, Q 0.696 to 0.701, y within 6.7 mV of vcm, and xp2_out kept 340 mV against its 242 mV of Vdsat. Kept. The layout draws the two cascode rows in the kit's deep n-well region with its n-well ring on vdd and their taps on a3 (doc/notes/layout.md).

With the fix drawn, the extracted filter at the old anchor read 983.1 kHz at code 54, so the law is anchored again at 139.8 uS (doc/notes/fine_law.md). `signoff run signoff/biquad.toml` on the extracted ota_prog then gives a largest step of 5.54, 5.75, 5.56 and 5.64 % (tt, ss_hot, ff_cold, ss_cold) and a smallest of 3.70 % (ff_cold). Q at the 1 MHz and 10 kHz settings stays within 0.698 to 0.705 and 0.725 to 0.736 over the corners. The supply current rose to 0.597 mA, because the code 54 word went from mantissa 152 to 158, and ota_step to 13.5 % at ss_hot.

## Other findings of the same check

- At the top words the tail units are near triode: 63 mV of Vds against a Vdsat of 123 mV at ss_hot and 77 mV against 80 mV at ss_cold, because s1 and s2 sit one pair Vgs below vcm. The pair's size was set for THD, so it was left alone.
- At ss_hot, low-range code 0, the mirror input sides keep 189 mV (5 UT is 154 mV), and the low-range switches' PMOS is off there (Vsg 0.67 V against a threshold of 0.89 V), so the NMOS switch with 0.15 V of overdrive carries the range units' gate alone.

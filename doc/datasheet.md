# thule-biquad datasheet

thule-biquad is a second-order gm-C Butterworth lowpass for the receive baseband of a narrowband sub-GHz radio, on SKY130. Its cutoff is programmable from below 10 kHz to above 1 MHz in two ranges and is trimmed to within 4 % of its target from one measurement per range. Four identical transconductors (ota_prog) form a two-integrator loop on grounded MIM capacitors, and a two-stage Miller buffer drives the 5 pF output load. Every OTA is a Krummenacher pair, whose triode degeneration shares the tail, so its transconductance follows the tail current. A floating-point current DAC (an 8-bit mantissa in each OTA on an exponent reference shared by all four) sets the tail, and a range bit scales the output mirrors by ten. The control logic maps a 6-bit fine code onto DAC words through a fine law of about 5.2 % per code, so every code step is one ratio of cutoff.

```
 vin ──► x_in ──► x ──► x_int2 ──► y ──► buffer ──► vout (5 pF)
           ▲      │C1               │C2
           └──── x_int1 ◄───────────┤
                        x_damp ◄────┘
 biquad_ctrl (registers, trim, fine law) ──► rng, man[7:0] of all four ota_prog, exp[2:0] of bias ──► vbt
```

## Pins

The analog core (biquad_core) and its control logic (biquad_ctrl) are separate macros. The logic's outputs drive the core's control inputs.

| Pin | Macro | Direction | Description |
|---|---|---|---|
| vin | biquad_core | input | signal input, DC at vcm, driven from up to 10 kohm. With a source referred to vcm, vout is read against vcm |
| vout | biquad_core | output | filter output, DC at vcm, 5 pF. With no load the buffer can oscillate (fast transistors with high-corner passives) |
| vcm | biquad_core | output | common-mode level, 0.68 vdd, decoupled inside. It carries part of the signal, so it is no AC ground |
| iref | biquad_core | input | 5 uA reference current, drawn from iref to vss |
| rng | biquad_core | input | range bit, 1 selects the high range |
| man[7:0] | biquad_core | input | tail DAC mantissa of the four OTAs |
| exp[2:0] | biquad_core | input | tail DAC exponent of the shared reference |
| pd | biquad_core | input | power-down, active high |
| vdd, vss | biquad_core | supply | 1.62 to 1.98 V |
| clk, rst_n | biquad_ctrl | input | register clock, asynchronous active-low reset |
| we, addr[1:0], wdata[11:0] | biquad_ctrl | input | register write port |
| rng, man[7:0], exp[2:0], pd | biquad_ctrl | output | control word of the core |
| sat | biquad_ctrl | output | asserted when the trimmed code was clipped to 0 or 63, or the scaled mantissa to 255 |

## Programming

### Registers

A write with `we` asserted loads `wdata` into the register at `addr` on the rising edge of `clk`. The outputs take their new value on that same edge, so a setting reaches the core even when the clock stops right after the write.

| Address | Register | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | setting | [6] range, [5:0] fine code | low range, code 32 | range and nominal fine code |
| 1 | trim_low | [6:0] code offset, [11:7] fraction, both two's complement | 0 | trim of the low range |
| 2 | trim_high | [6:0] code offset, [11:7] fraction, both two's complement | 0 | trim of the high range |
| 3 | power | [0] pd, [11:1] reserved (write 0) | 0 | power-down |

The code applied to the core is the fine code plus the selected range's code offset, clipped to 0 to 63, and `sat` is asserted when it was clipped. The selected range's fraction f (-16 to 15) then scales the law's mantissa by (256 + f) / 256, rounded half up. A product above 255 is halved with the exponent raised by one, and one below 128 is doubled with the exponent lowered, so the mantissa keeps its eight bits. At exponent 7 the mantissa clips to 255 (and `sat` is asserted), and at exponent 0 it may stay below 128. One fraction step is 0.39 % of tail current, finer than the mantissa's own step of 0.4 to 0.8 %, so neighbouring fractions can give the same word. Bits [11:7] of the setting register are ignored.

While pd is set, biquad_ctrl drives pd to the core and forces man and exp to zero, where the bit inverters leak least. Clearing pd restores the word from the registers on the same edge.

### Power-down

With pd high every current of the core stops. bias pulls vbt to vss, which turns off the tails, the follower sinks and the mirrors of all four OTAs. Each ota_prog also pulls the gates of mirrors 1 and 2 to vdd and mirror 3's gate to vss, the buffer's bias mirror is turned off, and the vcm string is opened at its top. vout, vcm, x and y float. The 5 uA reference current must be turned off with pd (the core cannot stop a current that is drawn from iref), and must be back before pd falls. The filter is then back within 1 % of its settled output within the wake-up time given under Electrical characteristics, mostly the time that vbt and vcm take to charge. The pd bench drives pd and the word directly, and the whole_pd bench enters and leaves power-down through the register port with a reference that follows pd.

### Fine law

Code k selects the DAC word (man, exp) whose measured transconductance is nearest 139.7 uS times 1.052^(k - 54) in the high range. The words come from a simulation of the extracted ota_prog at tt over all 1024 words (`make law`), and are listed with their transconductance in rtl/fine_law.csv. The nominal settings are high-range code 54 for 1 MHz and low-range code 9 for 10 kHz, the codes whose typical cutoffs are nearest those targets. The untrimmed cutoff moves by about -25 % to +40 % over process, supply and temperature (table below), and the trim takes that out.

<!-- spread: begin -->
Generated by tools/make_datasheet_table.py from the ac bench of the clean-clone .ci/run of commit 77cfe80, cutoff in kHz.

| Setting | tt | ss_hot | ff_cold | ss_cold | Spread against tt |
|---|---|---|---|---|---|
| 1 MHz setting (high range, code 54) | 1000 | 752.5 | 1434 | 1018 | -25 % to +43 % |
| 10 kHz setting (low range, code 9) | 10.22 | 7.751 | 14 | 9.83 | -24 % to +37 % |
| high-range reference (code 7) | 100.9 | 75.48 | 139.9 | 96.27 | -25 % to +39 % |
| low-range reference (code 55) | 100.9 | 76.58 | 143.2 | 103.8 | -24 % to +42 % |
<!-- spread: end -->

### Trim

The trim needs one cutoff measurement per range, at the range's reference code (low range code 55, high range code 7, both near 100 kHz at tt), and the temperature of the part during the measurement. The ratio tables data/ratio_table_m40c.json, data/ratio_table.json and data/ratio_table_85c.json hold, for each code, the ratio of its cutoff to the cutoff at the reference code, simulated at typical process and 1.8 V at -40, 27 and 85 C. `thule_biquad.trim.table_at` gives the table at the test temperature, interpolated on a log scale between the two nearest ones. `thule_biquad.trim.trim_code` then multiplies the measured cutoff by every ratio and returns the code whose prediction is nearest the target in log distance (a tie goes to the lower code). The result can be written as the setting with zero trim, or as the difference from the nominal code in the range's trim register, so that the nominal codes keep their meaning.

For example, the ss_cold part of the run below measures 96.28 kHz at high-range code 7 at -40 C, where a typical part gives 100.9 kHz at 27 C. With the -40 C table the procedure predicts 1003 kHz at code 54 (950 kHz at code 53, 1055 kHz at code 55), so it returns code 54 and trim_high stays 0. The filter then reads 1.8 % high. The 27 C table would have returned code 55, a step further up, because at cold ota_prog's transconductance rises faster with its tail current over the upper codes (doc/notes/trim_drift.md). For 100 kHz the procedure returns code 8 (100.1 kHz predicted).

The trim is exact only to half a code step, about 2.7 %, and the tables are made at typical process, so a part at another process and supply corner keeps up to about 1.2 % of drift between its reference and its target. Over the four corners the trimmed cutoffs stay within 3.8 % of every target (table below).

### Trim with a fraction

The trim fraction takes out the rounding. `thule_biquad.trim.trim_setting` searches every code with every fraction from -16 to 15 and returns the pair whose predicted cutoff is nearest the target in log distance (a tie goes to the smaller fraction, then the lower code). The fraction's effect is read from the ratio table between the code and its neighbour on the fraction's side, on a log scale against the DAC word's tail current, with the rounding that biquad_ctrl applies. At the 1 MHz setting the fraction's ends move the cutoff by -2.5 to -2.9 % and +2.4 to +2.8 %, and at the 10 kHz setting by -5.3 to -5.4 % and +4.6 to +4.7 % (model bench, every corner), so every cutoff between two codes is reachable.

From the one measurement at the reference code the result still carries the ratio table's drift over process, up to 2 % between the reference near 100 kHz and a target a decade away (doc/notes/trim_fraction.md). The trim with a fraction therefore measures once more, at the setting of the first step, and `thule_biquad.trim.retrim_setting` trims again from that measurement with the same table. The code is written as the setting and the fraction into bits [11:7] of the range's trim register, with the code offset left at 0. Each target takes its own fraction, because one range serves two targets.

For example, the ss_cold part measures 96.28 kHz at high-range code 7 at -40 C. For 1 MHz the first step returns code 54 with fraction -1, where the part reads 1.44 % high. From that measurement the second step returns code 54 with fraction -8 (trim_high = 0xC00, the fraction -8 in bits [11:7]), and the filter reads 0.13 % high. Over the four corners every target lands within 0.23 % (rows trim_fine_*, table below).

## Electrical characteristics

Conditions, unless a row says otherwise: vdd 1.62 to 1.98 V, -40 to 85 C over the four corners tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C) and ss_cold (ss, 1.62 V, -40 C, high R and C); iref 5 uA drawn from the pin; source 10 kohm floating on vcm; load 5 pF. Gains, swing and THD are of vout against vcm. Rows that name 1.98 V and 85 C run there with the transistors and passives of tt, ss_hot and ff_cold, because no corner crosses the high supply with heat. The 1 MHz and 10 kHz settings are the codes above, untrimmed. Every transistor figure comes from the filter with the extracted ota_prog placed in all four positions, while bias, vcm_gen and the buffer are schematics with junction areas and estimated wire loads. The model row compares the Verilog-A model with that filter.

<!-- characteristics: begin -->
Generated by tools/make_datasheet_table.py from the values of the clean-clone .ci/run of commit 77cfe80. Least and greatest are over the corners the row names (and over the mismatch samples, where it has them); typical is tt.

| Parameter | Least | Typical | Greatest | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| gain at one fifth of cutoff, 1 MHz setting written through the control port | -0.1081 | -0.1081 | -0.1081 | -0.5 to 0.5 dB | whole | transistors, extracted ota_prog |
| gain at five times cutoff, 1 MHz setting written through the control port | -27.95 | -27.95 | -27.95 | at most -24 dB | whole | transistors, extracted ota_prog |
| gain at 200 kHz, 1 MHz setting, untrimmed | -0.2068 | -0.1081 | -0.05236 | -1 to 1 dB | whole | transistors, extracted ota_prog |
| gain at 5 MHz, 1 MHz setting, untrimmed | -29.53 | -27.95 | -25.86 | at most -18 dB | whole | transistors, extracted ota_prog |
| cutoff at the lowest code of the low range | 4.919 | 6.511 | 8.961 | at most 10 kHz | ac | transistors, extracted ota_prog |
| cutoff at the highest code of the high range | 1129 | 1539 | 2279 | at least 1000 kHz | ac | transistors, extracted ota_prog |
| cutoff reaches 1.5 MHz at the slow corner (stretch) | 1129 |  | 1129 | at least 1500 kHz | ac | transistors, extracted ota_prog |
| cutoff after trim to 100 kHz, low range, against 100 kHz | -1.467 | 0.904 | 1.738 | -4 to 4 % | trim | transistors, extracted ota_prog |
| cutoff after trim to 100 kHz, high range, against 100 kHz | -1.951 | 0.9244 | 1.655 | -4 to 4 % | trim | transistors, extracted ota_prog |
| smallest cutoff step between adjacent fine codes, both ranges | 3.582 | 4.052 | 4.361 | at least 2 % | steps | transistors, extracted ota_prog |
| largest cutoff step between adjacent fine codes, both ranges | 5.692 | 5.699 | 5.731 | at most 6 % | steps | transistors, extracted ota_prog |
| every fine code raises the cutoff, under mismatch | 1.345 |  | 4.46 | at least 0 % | steps | transistors, extracted ota_prog |
| Q at the 1 MHz setting, 0.7071 within 10 % | 0.6947 | 0.6984 | 0.7062 | 0.6364 to 0.7778 | ac | transistors, extracted ota_prog |
| Q at the 10 kHz setting, 0.7071 within 10 % | 0.7223 | 0.7294 | 0.7371 | 0.6364 to 0.7778 | ac | transistors, extracted ota_prog |
| Q at the 1 MHz setting over mismatch, 0.7071 within 10 % | 0.6902 |  | 0.7057 | 0.6364 to 0.7778 | ac | transistors, extracted ota_prog |
| Q at the 10 kHz setting over mismatch, 0.7071 within 10 % | 0.7152 |  | 0.745 | 0.6364 to 0.7778 | ac | transistors, extracted ota_prog |
| Q at the 1 MHz setting, 0.7071 within 5 % (stretch) | 0.6947 | 0.6984 | 0.7062 | 0.6718 to 0.7425 | ac | transistors, extracted ota_prog |
| Q at the 10 kHz setting, 0.7071 within 5 % (stretch) | 0.7223 | 0.7294 | 0.7371 | 0.6718 to 0.7425 | ac | transistors, extracted ota_prog |
| THD for 200 mVpp output at 200 kHz, 1 MHz setting, driven through the source impedance | -44.82 | -44.82 | -41.93 | at most -40 dBc | thd | transistors, extracted ota_prog |
| 1%-THD swing over in-band noise, 1 MHz setting | 55.34 | 56.65 | 57.15 | at least 50 dB | dr | transistors, extracted ota_prog |
| 1%-THD swing over in-band noise, 10 kHz setting | 51.32 | 52.59 | 53.45 | at least 50 dB | dr | transistors, extracted ota_prog |
| current from vdd at the 1 MHz setting, quiescent, taken from a transient | 0.5448 | 0.5448 | 0.5448 | at most 0.6 mA | idd | transistors, extracted ota_prog |
| output buffer loop phase margin at unity gain, 5 pF load | 67.15 | 70.69 | 74.45 | at least 60 deg | buffer | buffer alone, schematic |
| largest cutoff error of the Verilog-A model against the transistors, every fourth code and both ends of each range, both ranges | 0.9516 | 0.9516 | 1.809 | at most 2 % | model | model against extracted ota_prog |
| self-checking bench of the control logic around the filter model | 0 | 0 | 0 | at most 0 | logic | RTL (Icarus) |
| outputs still unknown after reset, Icarus | 0 | 0 | 0 | at most 0 | logic | RTL (Icarus) |
| routing and DRC violations of the control logic after the stock flow | 0 | 0 | 0 | at most 0 | flow | stock flow |
| worst setup slack over the slow and fast corners, 5 % derate | 18.46 | 18.46 | 18.46 | at least 0 ns | flow | stock flow |
| worst hold slack over the slow and fast corners, 5 % derate | 0.1002 | 0.1002 | 0.1002 | at least 0 ns | flow | stock flow |
| cutoff after trim to the 10 kHz target, low range, trimmed from the one measurement at the reference code | -1.709 | 2.191 | 3.797 | -4 to 4 % | trim | transistors, extracted ota_prog |
| cutoff after trim to the 1 MHz target, high range, trimmed from the one measurement at the reference code | 0.02208 | 0.02208 | 2.551 | -4 to 4 % | trim | transistors, extracted ota_prog |
| cutoff after trim to a code and a trim fraction, 100 kHz target, low range, from the measurement at the reference code and one more at the setting that it returns | -0.0663 | 0.08988 | 0.1151 | -1.5 to 1.5 % | trim | transistors, extracted ota_prog |
| cutoff after trim to a code and a trim fraction, 100 kHz target, high range, from the measurement at the reference code and one more at the setting that it returns | -0.2159 | -0.1149 | 0.1212 | -1.5 to 1.5 % | trim | transistors, extracted ota_prog |
| cutoff after trim to a code and a trim fraction, 10 kHz target, low range, from the measurement at the reference code and one more at the setting that it returns | -0.2293 | -0.2293 | 0.1802 | -1.5 to 1.5 % | trim | transistors, extracted ota_prog |
| cutoff after trim to a code and a trim fraction, 1 MHz target, high range, from the measurement at the reference code and one more at the setting that it returns | -0.04884 | 0.02208 | 0.1258 | -1.5 to 1.5 % | trim | transistors, extracted ota_prog |
| overshoot of ota_prog's output current for a 4 mV input step, lowest and highest fine code of both ranges; shows the level-shift loops of mirrors 1 and 2 settle | 0.0003 | 0.0004 to 5.463 | 5.916 | -5 to 15 % | ota_step | transistors, extracted ota_prog |
| THD for 200 mVpp at vout at one fifth of the cutoff, at the code that the trim returns for 1 MHz | -44.81 | -44.81 | -34.52 | at most -40 dBc | trimmed | transistors, extracted ota_prog |
| 1%-THD swing over in-band noise at the code that the trim returns for 1 MHz | 51.78 | 56.65 | 56.65 | at least 50 dB | dr_trimmed | transistors, extracted ota_prog |
| 1%-THD swing over in-band noise at the code that the trim returns for 10 kHz | 50.95 | 52.59 | 53.88 | at least 50 dB | dr_trimmed | transistors, extracted ota_prog |
| smallest Vds - max(Vdsat, 4 UT) of the tail units that are on, over the trimmed codes and the top code of each range | -43.7 | 83.98 | 238.2 | at least 0 mV | trimmed | transistors, extracted ota_prog |
| current from vdd one fine code above the 1 MHz setting, where a typical part trimmed one code up runs | 0.5928 | 0.5928 | 0.5928 | at most 0.6 mA | idd | transistors, extracted ota_prog |
| smallest fine step over the mismatch run, mean less three standard deviations | 1.36 |  | 5.247 | at least 1 % | steps | transistors, extracted ota_prog |
| THD for 200 mVpp output at 200 kHz, 1 MHz setting, at 1.98 V and 85 C | -45.48 |  | -45.19 | at most -40 dBc | thd | transistors, extracted ota_prog |
| 1%-THD swing over in-band noise, 1 MHz setting, at 1.98 V and 85 C | 56.02 |  | 57.62 | at least 50 dB | dr | transistors, extracted ota_prog |
| 1%-THD swing over in-band noise, 10 kHz setting, at 1.98 V and 85 C | 52 |  | 53.15 | at least 50 dB | dr | transistors, extracted ota_prog |
| current from vdd in power-down, reference current off, DAC word zero | 0.002049 | 0.006041 | 0.01367 | at most 5 uA | pd | transistors, extracted ota_prog |
| current from vdd in power-down at the typical corner | 0.006041 | 0.006041 | 0.006041 | at most 1 uA | pd | transistors, extracted ota_prog |
| current from vdd in power-down on the fast part at 85 C, where the off devices leak most | 0.7292 |  | 0.7292 | at most 5 uA | pd | transistors, extracted ota_prog |
| from pd falling to vout within 1 % of its settled level at the 1 MHz setting, the reference already on | 8.724 | 10.64 | 13.14 | at most 20 us | pd | transistors, extracted ota_prog |
| control lines wrong in or after a power-down entered and left through biquad_ctrl's register port (word not zero or pd low in power-down, word or pd not back after) | 0 | 0 | 0 | at most 0 | whole_pd | transistors, extracted ota_prog |
| current from vdd 20 us into a power-down entered through the register port, with a reference that follows pd | 0.02834 | 0.0581 | 0.1019 | at most 5 uA | whole_pd | transistors, extracted ota_prog |
| cutoff after a calibration to 1 MHz (high range), at the code and fraction that it wrote, 10 MHz clock | not built | | | -4 to 4 % | cal | listed in signoff/pending |
| cutoff after a calibration to 100 kHz in the high range, 10 MHz clock | not built | | | -4 to 4 % | cal | listed in signoff/pending |
| cutoff after a calibration to 100 kHz in the low range, 10 MHz clock | not built | | | -4 to 4 % | cal | listed in signoff/pending |
| cutoff after a calibration to 10 kHz (low range), 10 MHz clock | not built | | | -4 to 4 % | cal | listed in signoff/pending |
| cutoff after a calibration to 1 MHz over the mismatch run, printed: the 4 % holds for the nominal part | not built | | | -4 to 4 % | cal | listed in signoff/pending |
| cutoff after a calibration to 100 kHz in the high range over the mismatch run, printed | not built | | | -4 to 4 % | cal | listed in signoff/pending |
| cutoff after a calibration to 100 kHz in the low range over the mismatch run, printed | not built | | | -4 to 4 % | cal | listed in signoff/pending |
| cutoff after a calibration to 10 kHz over the mismatch run, printed | not built | | | -4 to 4 % | cal | listed in signoff/pending |
| from the start write to done, calibration to 1 MHz, 10 MHz register clock | not built | | | at most 2 ms | cal | listed in signoff/pending |
| from the start write to done, calibration to 1 MHz, 8 MHz register clock | not built | | | at most 2 ms | cal | listed in signoff/pending |
| from the start write to done, calibration to 100 kHz in the high range, 10 MHz register clock | not built | | | at most 2 ms | cal | listed in signoff/pending |
| from the start write to done, calibration to 100 kHz in the high range, 8 MHz register clock | not built | | | at most 2 ms | cal | listed in signoff/pending |
| from the start write to done, calibration to 100 kHz in the low range, 10 MHz register clock | not built | | | at most 2 ms | cal | listed in signoff/pending |
| from the start write to done, calibration to 100 kHz in the low range, 8 MHz register clock | not built | | | at most 2 ms | cal | listed in signoff/pending |
| from the start write to done, calibration to 10 kHz, 10 MHz register clock | not built | | | at most 20 ms | cal | listed in signoff/pending |
| from the start write to done, calibration to 10 kHz, 8 MHz register clock | not built | | | at most 20 ms | cal | listed in signoff/pending |
| decisions of each search's last two candidates on the transistor blocks where the comparator goes against the sign of the capacitors' difference, outside 0.1 mV | not built | | | at most 0 | cal | listed in signoff/pending |
| largest error of the model replica's gm/C against the transistor blocks at each search's last two candidates, from the capacitors' difference | not built | | | at most 0.5 % | cal | listed in signoff/pending |
| searches, of the four targets at 10 and 8 MHz, that the logic ends with fail | not built | | | at most 0 | cal | listed in signoff/pending |
| vcm averaged over one decision's integrations, against vcm before the calibration wakes, 1 MHz target on the whole core | not built | | | at most 1 mV | cal | listed in signoff/pending |
| comparator offset left after the midpoint of its direct and swapped decisions, (offset - offset swapped) / 2 | -8.689e-06 | 0.002308 | 0.008259 | -0.2 to 0.2 mV | cal_comparator | cal_comparator alone, schematic |
| the same over the mismatch run, every sample | -0.06127 |  | 0.05874 | -0.2 to 0.2 mV | cal_comparator | cal_comparator alone, schematic |
| comparator offset over the mismatch run, mean and three standard deviations; the swap cancels it, and the tie band that it leaves costs search steps | -4.912 |  | 3.946 | -10 to 10 mV | cal_comparator | cal_comparator alone, schematic |
| clock to output for a 1 mV input, within the 50 ns clock-high phase at 10 MHz | 4.567 | 7.881 | 13.29 | at most 40 ns | cal_comparator | cal_comparator alone, schematic |
<!-- characteristics: end -->

### At the codes a trimmed part runs

A part is trimmed, so in the field it runs at the code that the trim returns at its own corner rather than at the typical codes above. The trimmed and dr_trimmed benches measure the cutoff at the reference codes, trim with the ratio table at the corner's temperature, and then measure at the returned codes. The trim bench does the same for the trim with a fraction, in its two steps. The dr bench gives the swing and noise at the typical codes, and the pd bench the power-down current and wake-up at the 1 MHz setting.

<!-- corners: begin -->
Generated by tools/make_datasheet_table.py from the clean-clone .ci/run of commit 77cfe80.

| Figure | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|
| 1%-THD swing at the 1 MHz setting, Vpp | 0.269 | 0.287 | 0.218 | 0.22 | dr |
| in-band noise at the 1 MHz setting, uV rms | 139.9 | 141.1 | 132.1 | 115.2 | dr |
| 1%-THD swing at the 10 kHz setting, Vpp | 0.0675 | 0.0771 | 0.056 | 0.0579 | dr |
| in-band noise at the 10 kHz setting, uV rms | 56 | 57.99 | 53.82 | 48.43 | dr |
| code that the trim returns for 1 MHz (high range) | 54 | 61 | 47 | 54 | trimmed |
| supply current at that code, mA | 0.545 | 1.014 | 0.318 | 0.501 | trimmed |
| THD at that code, 200 mVpp at one fifth of cutoff, dBc | -44.8 | -39.0 | -34.5 | -41.8 | trimmed |
| smallest tail headroom over the trimmed and top codes, mV | 84 | -44 | 238 | 27 | trimmed |
| dynamic range at the trimmed 1 MHz code, dB | 56.6 | 51.8 | 53.3 | 56.6 | dr_trimmed |
| code that the trim returns for 10 kHz (low range) | 9 | 14 | 3 | 9 | dr_trimmed |
| dynamic range at the trimmed 10 kHz code, dB | 52.6 | 53.9 | 51.0 | 52.5 | dr_trimmed |
| code that the trim with a fraction returns for 1 MHz | 54 | 60 | 47 | 54 | trim |
| fraction that it returns for 1 MHz | 0 | 15 | -1 | -8 | trim |
| cutoff error at that setting, % | +0.02 | +0.09 | -0.05 | +0.13 | trim |
| code that the trim with a fraction returns for 10 kHz | 8 | 14 | 2 | 9 | trim |
| fraction that it returns for 10 kHz | 7 | 0 | 4 | 5 | trim |
| cutoff error at that setting, % | -0.23 | +0.04 | +0.18 | +0.03 | trim |
| current from vdd in power-down, uA | 0.00604 | 0.0137 | 0.00317 | 0.00205 | pd |
| wake-up from pd falling to vout within 1 %, us | 10.6 | 13.1 | 8.72 | 12.6 | pd |
<!-- corners: end -->

### Drift after a trim

A trim holds only at the temperature where it was made, because the reference current is flat in temperature and the transconductance follows mobility. The table gives the cutoff of a typical part at the typical codes, which are its trimmed codes at 27 C, when the part runs at -40 and 85 C.

<!-- drift: begin -->
Generated by tools/make_datasheet_table.py from the ac bench of the clean-clone .ci/run of commit 77cfe80 at tt and its run at -40 and 85 C from `make datasheet` on the same netlists (tt process, 1.8 V).

| Setting | 27 C, kHz | -40 C, kHz | 85 C, kHz | Drift |
|---|---|---|---|---|
| 1 MHz setting (high range, code 54) | 1000 | 1205 | 879.3 | +20.5 %, -12.1 % |
| 10 kHz setting (low range, code 9) | 10.22 | 11.7 | 9.117 | +14.5 %, -10.8 % |
<!-- drift: end -->

### Operating points, noise by device and DC levels

doc/records/operating_points.md lists every device of one ota_prog and of the buffer at the 1 MHz setting at each corner, ss_cold first, with its saturation margin. doc/records/noise.md splits the in-band noise of both settings by device into flicker and thermal, and doc/records/dc_levels.md gives x, y and vout against vin at each corner. All three come from `make records` on the schematic netlists, so the noise totals differ slightly from the dr rows, which run the extracted ota_prog.

## Behavioural model

model/ota.va is a transconductor with gm, output conductance, one excess-phase pole and its input and output capacitances, and model/buffer.va a unity-gain stage with a pole-zero doublet and a pole pair. model/biquad.spice connects four transconductors and the buffer around the kit's MIM arrays of C1 and C2, as drawn. The model bench fits the parameters at each corner from ota_prog alone (its extracted netlist) and the buffer alone, at every code of both ranges. Each OTA is matched in magnitude and phase at the model's own cutoff. The bench then compares the model's cutoff with the transistor filter at every fourth code and both ends of each range. A setting with a trim fraction is fitted at the scaled DAC word that biquad_ctrl puts out. `make codemap` records the model at all 128 settings, and at both ends of the fraction at the 10 kHz and 1 MHz settings, at every corner in doc/codemap.csv.

The model is linear and carries no offset, so it describes the small-signal response and not distortion or noise. Its largest error against the transistors is at the top high-range code at ss_cold (table above), where ota_prog's operating point in the filter is furthest from that of the block run.

## Plots

All from the run named in the characteristics table, at tt unless the caption says otherwise.

Response at the 10 kHz, 100 kHz and 1 MHz settings (ac bench, extracted ota_prog):

![response](datasheet_response.png)

Cutoff of every code in both ranges at every corner (model, `make codemap`):

![code map](codemap.png)

Spectrum of vout for 200 mVpp at 200 kHz, 1 MHz setting (thd bench, extracted ota_prog):

![THD spectrum](datasheet_thd.png)

Output noise density at the 1 MHz and 10 kHz settings (dr bench, .noise, extracted ota_prog):

![noise](datasheet_noise.png)

Loop gain of the output buffer at unity gain into 5 pF, every corner (buffer bench, schematic):

![buffer loop gain](datasheet_buffer_loop.png)

Layout of ota_prog, 40,727 um2 (layout/ota_prog.tcl, `make layout-plot`):

![ota_prog layout](ota_prog_layout.png)

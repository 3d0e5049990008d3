# Buffer input headroom

## ss_cold

The first cut of the buffer used the plain plan, an NMOS pair with a PMOS mirror load and a PMOS second stage. At ss_cold (1.62 V, -40 C) a PMOS diode at 10 uA takes 1.16 V, so the pair's drains sat near 0.46 V while the input reached 1.20 V at the top of a 200 mVpp swing. The pair then runs out of drain voltage.

We fixed it in two steps. An NMOS follower now drives the mirror gates from the diode-side drain, which lifts that drain by one Vgs (1.14 V at ss_cold). The second stage became an NMOS common-source stage, so the other drain (out1) sits one NMOS Vgs up. With a wide second stage that Vgs was only 0.74 V at ff_cold, and THD of the buffer alone was -41 dBc there. A second stage of W/L = 8/0.5 in moderate inversion raised it and gave -55 dBc at ff_cold and -77 dBc at ss_cold (100 mV peak at 200 kHz, buffer alone), with a phase margin of 72 to 81 degrees over the four corners. The low-noise sizing (Buffer noise, section Fix) and the 50 uA second stage (Margins against the aims, section Supply current) kept this scheme.

## 1.98 V at 85 C

The four corners put 1.98 V only with -40 C and 85 C only with 1.62 V, and the second stage (4/0.5 at 50 uA) had been sized at ff_cold. At 1.98 V and 85 C vcm is at its highest (1.346 V) and both the pair's Vgs and the second stage's Vgs are at their lowest, most on fast transistors. xm2, the input device whose drain is out1, then left saturation on the positive half of the swing.

| Conditions | xm2 margin, 4/0.5 (mV) | THD, buffer alone (dBc) | filter thd (dBc) | dr at 1 MHz, 10 kHz (dB) |
|---|---|---|---|---|
| ff, 1.98 V, 85 C, low R and C | -67 | -26.6 | -24.9 | 42.7, 48.5 |
| tt, 1.98 V, 85 C | -43 | -35.2 | -32.6 | 49.6, 51.8 |
| ss, 1.98 V, 85 C, high R and C | -14 | -45.1 | -39.3 | 53.8, 52.9 |
| ff_cold, for comparison | +55 | -61.3 | -43.8 | 55.0, 51.3 |

The margin is the smallest Vds less the larger of the saturation voltage and 4 UT over vcm +- 100 mV (bench buffer_op). The buffer alone ran 100 mV peak at 200 kHz (bench buffer_thd). Both ran as `signoff sim signoff/biquad.toml buffer_op buffer_thd --corner ff_cold,tt,ss_hot --at temp=85 --at vdd=1.98 --samples 0` with cells/buffer.spice of b940091 in place. The filter figures are the thd and dr benches with the extracted ota_prog, run as `signoff sim signoff/biquad.toml thd dr --corner tt,ss_hot,ff_cold --at temp=85 --at vdd=1.98 --samples 0` on the cells before the fix, and for ff_cold the clean-clone CI run of 0463984. The rows thd_hot_high_supply, dr_1mhz_hot_high_supply and dr_10khz_hot_high_supply now hold these conditions in CI.

### Attempts

Each was a scratch variant of cells/buffer.spice, run through the same buffer benches at the four corners and at 1.98 V and 85 C with each process, with the kit's files included one by one as the sign-off header does.

1. A pair of the same area with a longer channel (22/8, 16/11, 14/14 and 11/16 against 44/4) raises the pair's Vgs in weak inversion. It gained only 22 to 25 mV at ff and 1.98 V, 85 C (-43 to -46 mV), and the longer units took 64 to 176 mV of the tail's margin at ss_hot.
2. A narrower or longer second stage lifts out1. At 2/0.5 xm2 kept 33 mV at ff, 1.98 V, 85 C and at 2/1 it kept 152 mV, but with the compensation unchanged the phase margin fell to 54 and 41 degrees there, and to 59 and 49 degrees at ff_cold. A short channel gives more Vgs for a given W/L than a long one (4/1 kept -7 mV), so the stage stays at L = 0.5.
3. 1.5/0.5 with Cc of 2.5 pF and 19 kohm held 71 degrees or more everywhere, but the larger Cc lowered the loop gain in band, and the top high-range codes lost up to 2.2 % of cutoff in the ratio table (`make ratio-table`).

### Fix

The second stage is 1.5/0.5 (W/L = 3) at the same 50 uA. It runs in strong inversion, nearer its zero temperature coefficient, so out1 moves less with temperature. The zero resistor goes from 10.9 to 18.9 kohm (res_high_po, l = 18), which puts the zero further below the lower output pole, and Cc stays at 2 pF. The supply current does not change.

| Conditions | xm2 margin (mV) | input stage margin (mV) | THD (dBc) | phase margin (deg) | UGF (MHz) | noise 10 kHz, 1 MHz (uV) |
|---|---|---|---|---|---|---|
| tt | 278 | 278 | -79.9 | 70.7 | 8.3 | 8.9, 31.0 |
| ss_hot | 378 | 136 (xmsf) | -79.3 | 74.4 | 6.5 | 9.6, 38.0 |
| ff_cold | 190 | 190 | -79.0 | 67.2 | 11.0 | 8.3, 24.5 |
| ss_cold | 467 | 64 (xmsf) | -78.7 | 73.7 | 10.8 | 8.3, 25.6 |
| ff, 1.98 V, 85 C | 95 | 95 | -68.4 | 64.6 | 7.0 | 9.5, 35.6 |
| tt, 1.98 V, 85 C | 138 | 138 | -73.5 | 70.0 | 7.0 | 9.5, 36.5 |
| ss, 1.98 V, 85 C | 181 | 181 | -76.4 | 73.7 | 6.9 | 9.5, 37.5 |

These are the buffer alone with the bias cell, from `signoff sim signoff/biquad.toml buffer_op buffer_thd buffer buffer_noise buffer_mirror --samples 0` at the four corners and again with `--corner tt,ss_hot,ff_cold --at temp=85 --at vdd=1.98`. At the three crossings of Crossings the phase margin is 64.8 degrees for fast and hot at 1.62 V (the buffer bench with `--corner ff_cold --at temp=85 --at vdd=1.62`), and 66.2 and 71.0 degrees for slow and cold with low passives and fast and cold with high passives, which signoff sim cannot set, so those two ran with the kit's files included one by one as the sign-off header does. The buffer's noise in the 1 MHz band rose by 0.8 to 3.0 uV against the cells of b940091, against 146 to 162 uV for the whole filter at 1.98 V and 85 C. The local mirror loop (bench buffer_mirror) still rises only 3.2 to 5.5 dB at d1.

With the fix the filter at 1.98 V and 85 C gives thd -45.4, -45.2 and -45.5 dBc and dr 56.9, 57.6 and 56.0 dB at the 1 MHz setting and 52.6, 53.2 and 52.0 dB at the 10 kHz setting (tt, ss and ff, the signoff sim command above on the fixed cells).

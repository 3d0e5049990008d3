# Fine law from ota_prog alone

`make law` measures the Gm of ota_prog alone (its extracted netlist, from `make layout`) at tt, in the high range, for all 1024 DAC words (mantissa 128 to 255, exponent 0 to 7), and picks for each fine code the word nearest a geometric series of ratio 1.052 anchored at code 54. Eight ngspice runs, one for each exponent, take about two minutes on 8 cores.

## Failure: the OTA's output loaded the common-mode divider

The first bench tied the OTA's output to vcm through a zero-volt source, to read its short-circuit current. At the high words that current is tens of microamps of DC, the systematic offset current of the output stage, and it flowed into the divider of vcm_gen. vcm fell by about 80 mV, the tail DAC lost drain voltage, and the Gm flattened at 150 uS, so the top codes of the law had no word to pick.

Fix: the output goes to its own source at 0.68 vdd, as in the filter where the integrating capacitor carries no DC. The largest Gm is now 237 uS.

## Failure: the anchor from the arrays alone put the 1 MHz setting high

The first anchor was the Gm that gives 1 MHz with C1 and C2 of the MIM arrays alone, 133.2 uS. The filter then gave 1031 kHz at code 54 at tt, because the OTAs' own capacitance, the buffer's input and the wire loads add to both nodes. The anchor is therefore set from the typical sweep of `make ratio-table`. It was 129.2 uS for the first ota_prog and 130.1 uS for the redesigned one with C1 of 37 units (schematic). With ota_prog drawn, `make law` and `make ratio-table` simulate its extracted netlist, and with C1 of 39 units the anchor was 137.4 uS: the sweep gave 998.4 kHz at code 54 and 9.96 kHz at the 10 kHz setting, low-range code 8 (extracted ota_prog, tt; doc/notes/layout.md). With mirror 3's cascodes in their own p-well (doc/notes/step_top.md) the same anchor gave 983.1 kHz and 9.70 kHz, and the low-range reference moved to code 55. The anchor was then 139.8 uS, which gave 999.8 kHz at code 54 and 9.82 kHz at code 8, with the reference codes back at 54 (low) and 7 (high). With the 6/4 pair, the 50 uA buffer stage and C2 of 17 units the anchor is 139.7 uS, which gives 1002 kHz at code 54. The low range now sits 2.7 % under the high range divided by 100, so 9.73 kHz at code 8 and 10.22 kHz at code 9: code 9 is nearest 10 kHz and is the 10 kHz setting, and the low-range reference is code 55 at 100.9 kHz. Moving the anchor up to keep code 8 would have cost the supply current at code 55 the last of its margin (make law, make ratio-table, extracted ota_prog, tt).

## Failure: the kit's library call made sweeps slow

A deck that includes the kit through its `.lib` call re-reads the whole model library on every `reset`. The 128-setting sweep of `make ratio-table` took ten minutes that way. The scripts now include the kit's files one by one, in the same order as the sign-off command's header, and the sweep takes about a minute and a half.

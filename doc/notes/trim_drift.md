# Trim to 10 kHz and 1 MHz at ss_cold

The trim rows are met since the second attempt below, ratio tables at the test temperature. The history follows.

The trim measures one cutoff at the reference code near 100 kHz and steps from there with the ratio table, which is made at tt. At ss_cold the trim to 1 MHz lands 5.08 % high and the trim to 10 kHz 5.07 % low, against ±4 % (clean-clone `.ci/run`, trim bench, schematic). The 100 kHz targets stay within 2.4 % at every corner.

## Cause

The steps bench's sweeps at tt and at ss_cold show the cutoff ratio between the corners moving smoothly with the code. It is 0.967 from code 0 to about 30 and rises to 1.010 at code 54, with no jump at an exponent boundary. The decade from the reference code to the 1 MHz or 10 kHz setting therefore drifts by about 4 % at ss_cold. Rounding to the nearest code adds up to half a step, 2.6 %. The likely cause is that at high tail current and low temperature the pair's Gm rises faster with current than at tt, as the pair moves further out of weak inversion. That has not been checked yet with a run of ota_prog alone.

With mirror 3's cascodes in their own p-well and the law anchored again, the trim to 10 kHz reads -6.07 % and the trim to 1 MHz +5.14 % at ss_cold (`signoff run signoff/biquad.toml`, extracted ota_prog), and both are within 1.9 % at the other corners. The model bench's parameters show where the drift comes from. From high-range code 7 to code 54, ota_prog's Gm rises 3.1 % more at ss_cold than at tt, and the filter's cutoff 4.5 % more. From code 7 to code 30 the two corners agree within 0.3 %, so the drift sits in the upper codes, where the pair leaves weak inversion (model bench, doc/codemap.csv, before the p-well fix).

## Attempts

1. A ratio table from the geometric mean of the four corners' sweeps in place of the typical sweep, evaluated on the cutoffs of the steps bench (clean-clone CI run on the extracted ota_prog, computed outside CI). The trim to 10 kHz at ff_cold improved from -3.75 to +1.36 %, but ss_cold stayed at -5.04 % (10 kHz) and +4.61 % (1 MHz), and the low-range trim to 100 kHz at tt went from +2.60 to -2.56 %. The drift at ss_cold has the opposite sign to that at the other corners, so no one table serves all four. With each corner's own table the worst error would be 2.65 %, which is the rounding to the nearest code alone. Not kept.

2. Ratio tables at the test temperature. `make ratio-table` sweeps the filter at typical process and 1.8 V at -40, 27 and 85 C, and the 27 C table keeps choosing the reference codes. The trim takes the table at the temperature of the part under test, interpolated on a log scale between the two nearest tables (`trim.table_at`), since a production trim knows its test temperature. The drift left is that of process and supply, at most 1.2 % from the reference to either target. The trim bench then gives, at tt, ss_hot, ff_cold and ss_cold, -1.83, +1.20, +0.11 and -0.93 % for 10 kHz and -0.02, +3.39, -0.73 and -0.16 % for 1 MHz (extracted ota_prog). The 100 kHz targets are unchanged, because their codes sit next to the reference. Kept.

## Fix

The ratio tables at -40, 27 and 85 C, as in the second attempt. CI rebuilds all three in the steps bench at tt and compares each with its committed table. They carry one digest of the simulated netlists and the law, so the trim also refuses them once a netlist changes.

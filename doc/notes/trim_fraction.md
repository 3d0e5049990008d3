# Trim with a fraction

The trim fraction scales the law's mantissa by (256 + f) / 256, so the trim no longer rounds to a whole code step of 5.2 %. The fraction's effect on the cutoff is read from the ratio table between the neighbouring codes on a log scale (`thule_biquad.trim.trim_setting`).

## Failure: one measurement at the reference code left up to 2 %

Trimmed from the one measurement at the reference code, the 100 kHz targets landed within 0.5 %, but the 10 kHz and 1 MHz targets missed the 1.5 % row at three corners (benches/trim.py, extracted ota_prog):

| Target | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 10 kHz, low range | -0.23 % | -1.66 % | +1.98 % | -1.71 % |
| 1 MHz, high range | -0.05 % | +1.25 % | -1.82 % | +1.65 % |

Cause: the ratio tables are made at typical process, and between the reference code near 100 kHz and a target a decade away the ratio drifts by up to 2 % over process, because the OTA's transconductance follows its tail current with an exponent that moves with inversion level. The fraction removed the rounding, so this drift became the whole error. At ss_cold the whole-code trim and the fraction trim return the same setting for 10 kHz (code 9, f = 0), and both read -1.71 %.

Fix: the trim takes a second measurement at the setting of the first step, and trims again from there with the same table (`thule_biquad.trim.retrim_setting`). Between neighbouring codes the table's ratios drift far less than over a decade. Every target then landed within 0.22 % at every corner (same bench):

| Target | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 100 kHz, low range | +0.09 % | -0.06 % | -0.02 % | +0.12 % |
| 100 kHz, high range | -0.12 % | -0.21 % | +0.11 % | -0.16 % |
| 10 kHz, low range | -0.23 % | +0.04 % | +0.18 % | +0.03 % |
| 1 MHz, high range | -0.05 % | +0.00 % | +0.08 % | -0.02 % |

The whole-code trim (rows trim_low_10k and trim_high_1m) keeps its one measurement at the reference code.

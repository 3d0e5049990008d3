# Crossings

The four corners put slow transistors with a low supply and high passives, and fast transistors with a high supply and low passives. The specification's ranges also allow the crossings below. Each block's shortest bench was run once at each of them, outside CI, with the kit's files included one by one as the sign-off command does (schematic, cells of the commit that adds this note). ss at 1.62 V and -40 C with high passives is the ss_cold corner and runs in CI.

| Crossing | ota_step overshoot (%) | buffer phase margin (deg) | ac: lowest and highest cutoff (kHz) | ac: Q at 1 MHz and 10 kHz | ac: x, y from vcm (mV) |
|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, low passives | 4.7 | 71.3 | 6.37, 1485 | 0.704, 0.747 | 3.1 |
| ss, 1.62 V, -40 C, low passives | 8.9 | 73.2 | 8.18, 2005 | 0.711, 0.744 | 37 |
| ff, 1.98 V, -40 C, high passives | 4.7 | 85.9 | 7.05, 1727 | 0.713, 0.732 | 1.8 |

Every figure meets its row's limit. Nothing failed, so nothing was mended. The bias and vcm_gen cells have no bench of their own and run inside the ac bench.

## Rerun with the drawn ota_prog

The same three benches were run again at the same crossings with the extracted ota_prog of commit db09057 (mirror 3's cascodes in their own p-well, law anchored at 139.8 uS), outside CI, in the same way.

| Crossing | ota_step overshoot (%) | buffer phase margin (deg) | ac: lowest and highest cutoff (kHz) | ac: Q at 1 MHz and 10 kHz | ac: x, y from vcm (mV) |
|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, low passives | 10.3 | 71.3 | 6.43, 1523 | 0.696, 0.738 | 4.5 |
| ss, 1.62 V, -40 C, low passives | 7.5 | 73.2 | 8.04, 2044 | 0.704, 0.739 | 7.1 |
| ff, 1.98 V, -40 C, high passives | 4.3 | 85.9 | 7.08, 1739 | 0.703, 0.723 | 2.9 |

Every figure meets its row's limit again, so nothing was mended.

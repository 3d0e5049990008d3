# Start-up calibration of cutoff

A trim holds only at the temperature where it was made, because the reference current is flat in temperature and gm follows mobility. The start-up calibration measures a replica's gm/C against the register clock where the part runs and writes a correction in codes and a fraction, so the filter holds its cutoff with no trim at test.

## Status

The analog blocks are cells of their own (cal_replica, cal_ref, cal_switches and cal_comparator) with block benches, and the comparator has its rows. The replica-to-cutoff table (rtl/cal_table.svh, `make cal-table`) and the Python reference of the search (thule_biquad/calibration.py) are here. Three things are not yet:

- The blocks are not in biquad_core. Placed there and powered down, they raised the supply current at code 55 from 0.593 to 0.600027 mA at tt (clean-clone CI of commit 5a93999), over the 0.6 mA row, because the replica's follower sinks sit on the shared vbt and keep drawing about 7 uA while only the replica is powered down. The replica needs its own gate on vbt that its power-down pulls to vss.
- The calibration engine in biquad_ctrl. A first engine ran the whole search under d_cosim and met every calibration row except the model check (results below), but its three combinational multipliers made the logic about 5,500 cells, against about 320, and the stock flow's detailed router was still at its third iteration, with 1,411 violations, after 15 minutes on one core (clean-clone CI of commit 38c0424, stopped). It waits for a datapath that shares one multiplier over a few cycles.
- The cal bench, which needs both. Its rows and faults stand in signoff/pending.

## Method

A replica ota_prog runs at the candidate DAC word on the filter's exponent gate vbt, so it follows the filter's OTAs in process, temperature and the exponent chain. Its own resistor string (cal_ref) gives the step and the reference levels, ratiometric to vdd. One decision takes these steps:

1. Reset CA to vlo = vmid - Vref and CB to vhi = vmid + Vref, with the replica's output on CA.
2. Release CA and put the step Vs on the replica's + input for N clock cycles.
3. Hand the output over to CB (still held at vhi), then release CB and put the step on the - input for N cycles.
4. Park the output at vmid and let the clocked comparator decide V(CA) - V(CB), once direct and once with its inputs swapped.

With G = gm T / C the capacitors end at V(CA) - V(CB) = 2 G Vs - 2 Vref. The replica's offset Vos enters the two integrations with opposite signs and cancels in the difference, and so does the charge that the equal switches inject onto CA and CB. The threshold is reached when gm / C = (Vref / Vs) f_clk / N, a ratio of equal resistor units and a whole number of clock cycles, so no instant within a period is sampled and the comparator's delay does not enter.

The comparator decides at rest twice. When the direct and the swapped decision disagree, the sign of the difference is known. When they agree, the candidate lies inside the comparator's offset (a tie). The search runs twice over the 10-bit word index J (exponent J[9:7], mantissa 128 + J[6:0]): one pass finds the first word that is not below, the other the first word that is above. The calibrated word is the midpoint between the last word decided below and the first decided above, so the comparator's offset cancels too, and a part with no offset lands on the threshold within half a word step.

A generated per-code table then corrects the word for the replica-to-cutoff ratio of the filter at that code (from the typical simulation), and the logic writes the nearest code and fraction in log distance.

Nothing is hung on vcm, and no calibration switch sits in the signal path. The replica, its string and its comparator are powered down outside a search.

## Sizing

The step is Vs = vdd / 90 (20 mV at 1.8 V) and Vref = 5 Vs, so G = 5 at the threshold.

- **Step.** At the 10 kHz word the pair is near weak inversion, and a 20 mV step compresses gm by 0.85 % against a 10 mV step (tt, ideal switches). That part is in the typical table, and its change over temperature is a fraction of it. At the 1 MHz word the compression does not show.
- **Gain G.** The replica's output conductance adds current while the capacitor sits away from its rest, a share of about G/2 times gout/gm. Reset levels at plus and minus Vref raised the result by 2.9 % at the 1 MHz word and 2.7 % at the 10 kHz word against resets at vmid (tt, 10-unit capacitors). G = 20 had given 11.5 %, so we keep G at 5.
- **Capacitors.** CA and CB are 10 units of the filter's 20 um MIM each (8.1 pF). At the 1 MHz word the replica then integrates for 3 us, so a 1 ns switch edge is 0.03 % of the time.
- **Range and cycles.** For the 1 MHz target the replica runs in the low range (gm / 10), for the high-range 100 kHz target in the high range, and for the low-range targets in the low range. Each integration lasts N cycles, chosen so that the threshold lies within 4 % of the target word at tt and N is a whole number at both 8 and 10 MHz:

| Target | Filter | Replica range | N at 10 MHz | N at 8 MHz | gm/C at the nominal word (tt) |
|---|---|---|---|---|---|
| 1 MHz | high, code 54 | low | 30 | 24 | 1.607 /us |
| 100 kHz | high, code 7 | high | 35 | 28 | 1.384 /us |
| 100 kHz | low, code 55 | low | 30 | 24 | 1.691 /us |
| 10 kHz | low, code 9 | low | 315 | 252 | 0.159 /us |

- **String.** Equal units of res_high_po (2/16, 2.8 kohm, 0.36 % body mismatch by the kit's model) set Vs and Vref, and long devices make up the legs so that vmid sits at 61/90 of vdd. The taps' resistance (about 55 kohm) resets 8.1 pF within 4 us (40 cycles), and the 30-cycle hand-over lets vhi settle after the output's jump onto CB. The string draws 7 uA during a search.
- **Offset.** The replica's systematic offset is 0.8 to 1.6 mV (tt), and 1.1 to 3.0 mV sigma over 20 mismatch samples. Both cancel in the difference, which leaves a second-order error of (Vos / linear range)^2, under 0.1 %.

The figures above come from benches/cal_replica.py (`signoff sim` with the cells cal_ref, cal_switches and cal_replica, the extracted ota_prog and the bias cell, schematic) and from scratch runs of the same cells with ideal switches. The comparator is not in these runs.

## Error budget

Each item is the worst over the four corners for the nominal part, and the mismatch items are sigma. The ratio spread is from the replica's gm/C at the nominal word of each target (cal_replica cells, four corners) against the filter's cutoff at the same code (the ac bench of the clean-clone run of 99b9a00, extracted ota_prog). It is taken at the nominal codes, not yet at the codes a calibrated part lands on.

| Item | 1 MHz | 100 kHz high | 100 kHz low | 10 kHz |
|---|---|---|---|---|
| Word resolution, half a word step | 0.16 % | 0.15 % | 0.13 % | 0.29 % |
| Code and fraction, half a fraction step | 0.09 % | 0.14 % | 0.09 % | 0.16 % |
| OTA and comparator offset after the reversal | under 0.1 % | under 0.1 % | under 0.1 % | under 0.1 % |
| Clock quantisation of the integration time | none | none | none | none |
| Replica-to-filter ratio over corners | -2.2 to +1.9 % | -1.4 to +0.9 % | -1.1 to +1.0 % | -1.3 to +0.9 % |
| String ratio mismatch (sigma) | 0.4 % | 0.4 % | 0.4 % | 0.4 % |
| Replica gm/C over mismatch (sigma, one OTA with the bias chain) | 1.9 % | 2.5 % | 1.9 % | 2.5 % |
| Sum for the nominal part, worst corner | 2.6 % | 1.8 % | 1.4 % | 1.9 % |

The clock's own tolerance passes one to one into cutoff and is not in the table. The mismatch row is the spread of the replica alone, including the exponent chain that it shares with the filter, so it overstates the replica-to-filter mismatch. The calibration over the 20-sample mismatch run at tt prints the real figure once the filter and the replica run together.

## Timing

A decision at the 1 MHz target takes 20 cycles of word settling, a 40-cycle reset, two 30-cycle integrations, a 30-cycle hand-over and about 12 cycles for the two comparisons, 16 us at 10 MHz. Two passes of ten decisions with six exponent changes come to about 0.4 ms. The 10 kHz target integrates for 315 cycles and waits 200 us after each exponent change, because vbt settles slowly at the lowest exponents, which gives about 3 ms.

## Failures met on the way

**The comparator's first decision after an idle came out reversed.** In the cal bench's checks on the transistor blocks at tt, the 10 kHz search's last candidate left +0.31 mV on the capacitors and the comparator read a tie. The comparator alone on 8 pF showed the cause: after about 100 us without a clock, its first decision at +0.3 mV or -0.3 mV came out reversed, while a decision 0.5 us after another one was right, and 1 mV was right either way. The first engine therefore clocked the comparator once and threw that result away before the direct and the swapped decisions of every candidate, and the engine to come must do the same.

**The correction table clipped where the 1 MHz target lands at ff_cold.** With a six-bit correction the table clipped at -32 from code 51 down, and ff_cold lands near code 47. The replica in the low range follows the word with a slightly steeper gm than the high-range filter, and N = 30 leaves the typical threshold 10 % above the target word, so the entry near code 54 is already -25. The correction is now seven bits (-64 to 63), and the 1 MHz row spans -48 to +40 without clipping (`make cal-table`).

**The model's threshold missed by the string's own ratio.** The first model used ideal levels (vhi - vlo exactly ten times the step), and at tt its difference at the last candidates read 0.5 to 1 mV below the transistors, about 0.5 % of gm/C. The cal_ref string gives 4.98 rather than 5 at tt. `make cal-table` and the first engine's cal bench take the levels from the transistor string at the corner.

**vcm moved 2.7 mV when the replica woke.** The replica's tail shares vbt, and its drains swing when it leaves power-down, which kicks vbt by 2 mV and the filter's tails with it. Precharging CA and CB during the first word's settling did not change that. vcm is back within 0.03 mV during the integrations, so the row holds the average over the integrations, and the first engine's bench printed the excursion beside it.

**The model replica misses the transistors by up to 0.63 % of gm/C near exponent boundaries.** The first engine's cal bench held the model's gm/C against the transistor blocks at each search's last two candidates, from the capacitors' difference, to 0.5 %. Three attempts, all in `signoff sim signoff/biquad.toml cal` at the four corners:

| Attempt | Worst model error | Where |
|---|---|---|
| Ideal string levels, three words eight codes apart | 1.33 % | ss_hot |
| The string's levels read after the park, which loads vmid | 1.33 % | ss_cold |
| Levels read in the middle of the first integration, five words four codes apart | 0.63 % | tt and ff_cold |

The remaining error sits at the 100 kHz high-range and 10 kHz searches, whose last candidates lie just across an exponent boundary from the measured words, where the exponent chain steps gm by its own ratio. Interpolating only within one exponent is next. The row stays pending with the others.

## Results of the first engine

These are the cal bench's figures with the first engine and the blocks in biquad_core (`signoff sim signoff/biquad.toml cal` at the four corners, on the tree of commit 38c0424 with its final table, schematic calibration blocks and extracted ota_prog). The cutoff is taken by .ac at the word that the calibration wrote at 10 MHz.

| Figure | tt | ss_hot | ff_cold | ss_cold | Row |
|---|---|---|---|---|---|
| 1 MHz target (%) | -0.03 | -3.09 | +1.23 | -0.03 | within 4 |
| 100 kHz, high range (%) | +0.29 | -1.60 | +1.15 | -1.43 | within 4 |
| 100 kHz, low range (%) | -0.18 | -1.91 | +0.31 | +0.44 | within 4 |
| 10 kHz target (%) | +0.38 | -1.23 | +0.16 | -1.12 | within 4 |
| search time at 10 MHz, 1 MHz and 10 kHz targets (ms) | 0.62, 3.12 | 0.60, 3.12 | 0.60, 3.51 | 0.62, 3.12 | at most 2 and 20 |
| model replica's gm/C error at the last two candidates (%) | 0.63 | 0.23 | 0.63 | 0.47 | at most 0.5 |
| vcm over the integrations, and its peak excursion (mV) | 0.02, 2.77 | 0.03, 0.65 | 0.01, 2.21 | 0.02, 1.58 | at most 1 (the first) |

The comparator on the transistor blocks decided against the capacitors' difference only inside 0.5 mV, and no search failed. The ss_hot part's 1 MHz calibration reads -3.09 %, most of it the replica-to-filter ratio's drift between the nominal code and code 61, where that part lands.

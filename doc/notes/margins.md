# Margins against the aims

The rows below are met at every corner and over the 20 mismatch samples on the schematic, but without the margin aimed for (thd at most -43 dBc, dynamic range at least 53 dB, Q within 7 %). Each was worked on as follows.

| Row | Aim | Worst now | Where |
|---|---|---|---|
| thd | -43 dBc | -40.1 dBc | ss_cold |
| dr_10khz | 53 dB | 50.0 dB | ss_cold |
| q_10khz_mismatch | 0.657 to 0.757 | 0.775 | tt, one of 20 samples |

## THD at ss_cold

1. The first filter gave -32.7 dBc at ss_cold with mirrors in triode. Mending the mirrors and the operating point left -36.1 dBc (pair W/L 3, full run).
2. With ota_prog alone at 100 mV peak, the second harmonic came from the common-mode half of the single-ended drive, through the tails' output resistance. An ideal tail took it from -43 to -56 dBc, while tying the pair's bodies to their sources changed nothing. Tail units of 16/8 gave -50.8 dBc but would take 65000 um² per OTA, and 2/1 units gave -49.6 dBc on a quarter of the area of 4/2, so 2/1 stayed.
3. Raising vcm from 0.68 to 0.72 vdd gained about 1 dB at ss_cold with ota_prog alone, and was not taken, because the buffer's input stage then had only 54 mV of margin at ff_cold.

The third harmonic at ss_cold then led. It falls only with more overdrive, which at a fixed Gm costs tail current, and the supply current had no room left for that.

## Dynamic range at the 10 kHz setting

The in-band noise is 62 to 73 uV over the corners and the 1%-THD swing 55 to 68 mVpp. With the mirrors mended the swing is set by the pair's third harmonic in weak inversion. Only a larger linear range at that setting, which means more tail current there, or less flicker from mirror 3 and the pair, would add margin.

## Q at the 10 kHz setting over mismatch

The nominal Q is 0.739 at tt, 4.5 % above 0.707, because mirror 3 adds about 2 degrees of phase lag at that setting. C1 was raised from 36 to 37 units to centre the 1 MHz setting, which leaves the 10 kHz setting high. A smaller mirror 3 cut the lag to 0.6 degrees but gave mirror 2 no drain voltage at ss_cold.

## Supply current

With the buffer's second stage at 80 uA, the largest fixed current, the filter drew 0.597 mA at code 54 and 0.650 mA at code 55 at tt, so a typical part trimmed one code up missed the supply row. The second stage now runs at 50 uA. Its NMOS is 4/0.5, which keeps out1 high enough for the input pair at the ff_cold peak, and Cc is 2 pF, which keeps 69 degrees of phase margin at ff_cold (buffer alone). Two other cuts were run on the buffer alone. 40 uA with a 3/0.5 NMOS and Cc of 1.8 pF gave 57 degrees at ff_cold. 40 uA with Cc of 2.6 pF gave 71 degrees, but its loop crossed over at 4.7 MHz at ss_hot, and the model's buffer fit and its Q fit at the top high-range code at ff_cold no longer held within their limits. The buffer model now has a pole pair in place of its single pole, so that it follows the buffer's second-order roll-off. The second stage is now 1.5/0.5 at the same 50 uA, for headroom at 1.98 V and 85 C (Buffer input headroom).

## THD drive referred to vcm

The thd bench scaled its source for 100 mV peak from the .ac gain of vout against ground. The source sits on vcm, and the input current through the gate capacitance of x_in moves vcm, by 6 % of the tone at 200 kHz with the 6/4 pair, so the output tone was 188 mVpp where the row asks for 200. Both THD benches now scale from vout against vcm, which is what their post measures, and read 0.199 to 0.200 Vpp at every corner. THD is about 0.5 dB worse for it.

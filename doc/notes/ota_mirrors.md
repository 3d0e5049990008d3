# ota_prog mirrors, level shift and exponent reference

## Failure: mirror input sides in triode in the low range

The first level shift biased both followers from the 1 uA reference at a fixed 2 uA. The mirror's current density spans more than 200 to 1 over the DAC words and the two ranges, so in the low range the PMOS diode's Vsg fell to within one follower Vgs of the rail. The input sides of mirrors 1 and 2 were left with 32 to 231 mV at the 10 kHz word, which is triode in weak inversion. Mirror 1 then gave 1.48 times its input at ss_hot, the two current paths disagreed by up to 67 %, and ota_prog showed -19.5 mV of offset at ss_hot. That one fault moved the low range against the high range with the corner and capped the 10 kHz swing with second harmonic.

Fix: each follower now sinks 16 tail units on vbt, so its Vgs tracks the mirror's current density. A 40/1 follower keeps its Vgs low. The input sides kept at least 0.20 V at every corner and word of both ranges in the ota_prog of that fix (0.26 V at ss_hot, where 5 UT is 154 mV). In the present schematic, with the later mirror 3 and range switches, an operating-point check of the filter at six settings gives 189 mV at ss_hot, low-range code 0, still above 5 UT. Mirror 3 is a cascode mirror, so its drains sit at the same voltage, and the mirror 1 and mirror 2 outputs both see 0.4 to 0.6 V. With ota_prog alone the two paths agree within 0.7 % at the 1 MHz word at every corner. At the top high-range word at ss_cold, mirror 2's output is squeezed by n3 into triode and the paths differ by 6 to 7 % (doc/notes/step_top.md). Those runs are in scratch decks built like `bench.ota_deck` (schematic).

## Failure: the level-shift loops rang

With the follower on tracking current, each follower and its PMOS gates form a loop whose second pole sits near its crossover. A 4 mV input step (benches/ota_step.sp) gave 228 % overshoot at the top low-range code at tt, with ringing near 1.25 MHz. The range switches' resistance into the 90 extra gates added a pole inside the loop. The fix is wider range switches (4 um NMOS, 8 um PMOS) and a 30 um MIM capacitor from each pair drain to its mirror gates, which carries the loop at high frequency. The largest overshoot is then 5.8 % at ss_hot and 12.2 % at ss_cold (ota_step at the lowest and highest code of both ranges, schematic). A 20 um capacitor left 17.7 to 18.8 % at ss_cold and ss_hot.

## Failure: the shared exponent gate was slow

Q over mismatch was set by each OTA's own exponent chain of single 4 um² units in weak inversion, several per cent per stage. The chain now sits in the bias block and drives vbt, the tail gate of all four OTAs, so its mismatch is common to them and leaves Q alone. The first shared version kept a tail diode of 16 or 1 units. It carried only 0.1 to 1 uA into the gates of all four tails, which are tens of picofarads, so vbt took more than 50 us to rise after power-up. The whole bench then measured a filter whose integrators still sat at ground. The diode now has 256 or 16 units with the PMOS stage scaled up by 16, so it carries at least 0.9 uA at every word, and the filter settles before the whole bench's window.

## Excess phase and Q

The mirror nodes add phase lag to every OTA, which raises Q. Mirror 3's gate area is the largest part of it at the 10 kHz setting. A tenfold drop in mirror 3's area cut the lag there from 4 to 0.6 degrees but left n3 too high for mirror 2 at ss_cold. The chosen sizes leave about 2 degrees at the 1 MHz setting and Q near 0.72 to 0.75 with C1 of 36 units, so C1 went to 37 units to centre Q again.

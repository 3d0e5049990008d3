# Operating point of the filter

The integrators x and y have no DC path of their own: their level is set by the loop through the four OTAs, and at the low-range words each OTA gives only tens of nanoamps. At ss_cold, at the 10 kHz setting, ngspice's Newton iteration, gmin stepping and source stepping all failed, and its fallback, a 10 us transient, stopped with x 0.77 V and y 0.84 V below vcm. An .ac run linearised there gave a wrong cutoff without any error, and the bottom code once read 73 Hz at ff_cold in the same way.

Two changes mend it. Every bench now sets `.nodeset` on x, y and vout at 0.68 vdd and runs the fallback transient for 4 ms (`optran 1 1 1 1u 4m 0`), long enough for the integrators to settle at the lowest word. Every bench also logs x - vcm and y - vcm at each setting and exits non-zero when either is more than 50 mV, so a point that has not settled gives no figure.

With the fallback lengthened, the ss_cold runs settle within 14 mV of vcm (`signoff sim signoff/biquad.toml ac --corner ss_cold`, schematic). At ss_hot the low range's code 0 still sits 68 mV from vcm. That is a real offset of ota_prog rather than an unsettled point, and the check fails it as it should.

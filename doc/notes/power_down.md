# Power-down

pd stops every current of the core. bias pulls vbt to vss, so the tails, the follower sinks and everything else that hangs on vbt in the four OTAs turn off. Each ota_prog pulls the gates of mirrors 1 and 2 to vdd and mirror 3's gate to vss, the buffer's bias mirror gate goes to vss, and a 10/0.15 PMOS opens the vcm string at its top. The logic forces the DAC word to zero, and the reference current is off. vout, vcm, x and y float.

The current that is left is the leakage of the off devices. With the word at zero the bit inverters' NMOS devices are off, and the 1/0.15 PMOS of the range inverter (range high) and of the pd inverter in each OTA leak from vdd. On the schematic the pd bench (170 us into power-down, 1 MHz setting before it) gives 6 nA at tt, 85 nA at tt and 85 C and 0.77 uA at ff_cold with the temperature at 85 C (scratch runs of benches/pd.sp, schematic ota_prog). The wake-up to 1 % of vout's settled level took 8.4 to 12.9 us over the four corners, set by vcm recharging from 0 V through the string's Thevenin resistance of about 130 kohm onto its 13 pF.

## The gate of mirror 3 does not set the current

With the pull-down on mirror 3's gate removed (gate tied to vss), the ff_cold run at 85 C still gave 0.766 uA, as with it. Mirror 3 is fed only by mirror 2's output, which is already off with vbt at vss and pg2 at vdd. The pull-down stays, so that a3 has a defined level in power-down, but the planted circuit fault for the power-down rows is the vcm string's switch held on (tests/faults/vcm_switch_always_on.patch). That fault leaves the string's 3 uA flowing, which the typical row of at most 1 uA catches.

## The register-port bench ran seven minutes

The first whole_pd deck ran the 10 MHz clock for the whole 120 us transient, and one tt run took 7 min, because every clock edge forces ngspice and d_cosim onto 1 ns steps. The clock now runs its 25 cycles through reset and the setting write and then gives one edge for each pd write, as the whole bench does, and the run takes 32 s at tt.

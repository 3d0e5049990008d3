# ota_prog layout and its place back in the filter

`make layout` runs layout/ota_prog.tcl in Magic, which draws ota_prog from the kit's device generators (one-finger units, gate contact below), writes build/layout/ota_prog.gds, and then has `signoff extract` extract it. tools/merge_parallel.py merges the extracted parallel units into build/layout/ota_prog.spice, the netlist that both configurations simulate.

The script draws rows of units of one device each. A unit's gate drops on m1 to a gate track under its row, and its two diffusion columns reach the source and drain tracks, which run on m2 over the device. Every track runs left to its net's m3 trunk; trunks whose rows do not overlap share a column. Each row has a tap strip on its supply, and the p rows sit in one n-well. Matching:

- input pair and triode devices: 6/4 units (3/2 until the pair's flicker was cut) in two rows that mirror each other (common centroid), end dummies;
- tail DAC: 16 rows of 32 units of 2/1 with the two halves (s1, s2) alternating along every row; the bit rows are ordered 7 6 7 5 7 6 7 4 L 7 6 7 5 7 6 7, symmetric about the middle, and the row L holds bits 0 to 3 in a symmetric pattern of pairs;
- PMOS mirrors: four rows of 28 units of 4/2 each, input and output units alternating in the two middle rows, end dummies;
- mirror 3: input and output units alternating, second row of each pair mirrored; the two cascode rows in a p-well isolated by deep n-well (the kit's deep n-well region with its n-well ring on vdd), whose taps go to a3;
- the two 30 um MIM capacitors to the right of their mirrors, joined on m4.

signoff/ota_prog.toml (kind analog, four corners) holds DRC, LVS, the extraction and one row on ota_prog alone: its transconductance at the 1 MHz word, which the trim needs above 100 uS. The planted fault tests/faults/layout_mirror_output_unit.patch draws each mirror's output units on the input net, and LVS catches it.

## Failure: a thousand extracted units made the filter slow and ran out of memory

Magic extracts every drawn unit as its own transistor: 1,030 of them in ota_prog, four times over in the filter. The ac bench at tt took 4 minutes against 32 s on the schematic, and 14 of its 20 mismatch samples were killed for memory (exit code -9), because the kit gives every instance its own mismatch draw.

Fix: tools/merge_parallel.py merges the units with the same model, W, L, gate, bulk and diffusion nets into one instance with mult=N m=N, as the schematic writes its arrays. The kit scales an instance's mismatch by 1/sqrt(w l mult), so a merged group keeps its statistics, and junction areas are averaged so their totals stay as drawn. The ac bench then took 31 s, and its nominal figures were the same as on the unmerged netlist (969.9 kHz at code 54 both ways, Q 0.7133 both ways; signoff sim, tt, first floorplan). signoff checks the merged netlist against the schematic and against Magic's capacitance.

## Failure: the schematic's devices were not the drawn units

The first layout drew the 6/2 pair devices as two 3/2 units, the 18/2 triode devices as six, the 32/0.5 cascodes as four 8/0.5 units and the 40/1 followers as five 8/1 units. LVS merged them and matched, but the kit bins narrow devices apart: the transconductance at the 1 MHz word was 131.2 uS on the extraction and 135.3 uS on the schematic (tt).

Fix: the schematic now writes every device as the units that are drawn. The two then gave the same transconductance at the two corners run, 131.2 uS at tt and 112.4 uS at ss_hot (benches/ota/ota_gm.sp at the word of that law, signoff sim with and without --schematic).

## Failure: the first floorplan overlapped the two MIM capacitors

Centring each capacitor on its mirror put them 34 um apart, less than a capacitor's 30.4 um plus the m4 line under it, and LVS found d1, d2, pg1 and pg2 shorted. Fix: the second capacitor sits at least 36 um above the first.

## Failure: DRC of the first draw

Magic and KLayout found 2,059 via1 pads without 0.085 um of m1 on two adjacent sides (via.5a), and one n-well gap of less than 1.27 um between the two mirror groups (nwell.2a). Fix: every via1 pad gets m1 0.04 um past it above and below, and the n-well of a p row runs up to the next row's well.

## Failure: the drawn wiring moved the cutoff and Q

With the extracted ota_prog the 1 MHz setting read 969.9 kHz and the 10 kHz setting 9.62 kHz at tt. The second pole at the 10 kHz setting fell from 99 to 81 kHz, and Q at the 10 kHz setting reached 0.776 over mismatch, against 0.778. The largest wiring loads are on d1 and d2 (about 300 fF each), s1 and s2 (about 400 fF), and the mirror gates (about 220 fF); they come from the m2 tracks over the long unit rows, and the packed floorplan cut them by only a few per cent.

Fix: C1 is 39 units (was 37), and the fine law is anchored again (137.4 uS at code 54) from the sweep of `make ratio-table` on the extracted ota_prog. The 1 MHz setting now reads 998.4 kHz and the 10 kHz setting 9.96 kHz (make ratio-table, extracted, tt); Q at the 10 kHz setting spans 0.713 to 0.762 over 20 samples (signoff sim ac, tt).

## Failure: offset at the top code at ss_cold

At the top high-range code at ss_cold, y sat 50.1 mV from vcm, and the benches' operating-point check stopped the ac and steps runs there. ota_prog alone had 18 mV of offset at that word: mirror 3's stack of two gate-source voltages put n3 at 1.41 V, 0.21 V under vdd, and mirror 2's output units were in triode while mirror 1's were not. The old schematic had the same 17.6 mV; the fault was latent.

Fix: mirror 3's lower devices are 32/1 (were 16/1), which lowers n3 and gives 10.6 mV of offset. y then sits 37.7 mV from vcm at that code (signoff sim ac, ss_cold). The larger devices lowered the second pole at the 10 kHz setting from 81 to 68 kHz, which the larger C1 above takes up.

## Failure: ripple on vcm in the stop band

The whole bench read -23.9 dB at 5 MHz, against -24 dB, where the ac response gives -29.7 dB. The two tones are referred to vcm, and the source's return current left 0.73 mV of the 10 mV, 5 MHz tone on vcm, which the bench subtracts from vout. vcm_gen had 3.3 pF of decoupling.

Fix: vcm_gen's decoupling is 16 um units, about 13 pF, in the same 17:8 split. The whole bench then reads -31.7 dB at tt and -25.9 dB at ff_cold, the worst corner (.ci/run on a fresh clone).

make layout also compares the merged unit counts of the extraction with the schematic exactly (tools/check_units.py), by model, terminal nets, w and l, and removes the netlist on any difference. signoff's LVS compares merged widths within 1 %, so one tail unit of 128 drawn on the wrong half passes it and only this check sees it. The footprint printed by make layout is the GDS bounding box (tools/layout_area.py): 40,071 um2 with the 6/4 pair.

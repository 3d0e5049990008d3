# Verilog-A model against the transistors

The model bench fits each OTA of the model to ota_prog alone (the extracted netlist, biased by the bias block) and the buffer to the buffer alone, at every code of both ranges, then runs the model filter and compares its cutoff with the transistor filter at every fourth code and both ends of each range. The figures below are from `signoff sim signoff/biquad.toml model` at each corner, extracted ota_prog.

## Failure: a one-pole fit over a band put the high range 1.7 % high

The first fit took gm and its excess-phase pole from a least-squares fit of gm / (1 + j f / fp) over a third to three times the cutoff. ota_prog's transconductance is not one pole there: it peaks by about 0.5 % before it falls, because the level-shift loops are second order. The model then read up to 1.76 % high in the high range at tt, with Q 0.770 against 0.748.

Fix: gm and fp match the measured transconductance in magnitude and phase at one frequency, the model's own cutoff. The bench fits at the typical cutoff first, runs the model, and fits again at the cutoff it found. Output conductance and capacitances are read at the same frequency.

## Failure: vcm_gen's ripple read as a buffer doublet

The block deck first returned the drive sources to vcm from vcm_gen. The buffer's input current then moved vcm by up to 2 %, and the buffer's response against the source showed a 1.7 % step near 80 kHz that the buffer does not have in the filter (vout against y there is flat to 0.1 % up to 200 kHz). Fitted into the model, it put the top codes 1.3 % low.

Fix: the block deck drives from its own source at 0.68 vdd. The model filter keeps vcm_gen itself, because the OTAs' input capacitance between inp and inn (about 95 fF) returns signal current into vcm there too.

## Failure: the top high-range codes at ss_cold

At ss_cold the model first read 2.7 % low at high-range code 60 and 11.8 % low at code 63, and within 1.2 % at every other compared code and corner. There the transistor filter's OTAs ran with y 38 mV from vcm and mirror 2's output units in triode, so the filter's Q rose to 0.78 while ota_prog alone, with its output held at vcm, kept its gain. The model is linear and has no offset, so it could not follow that operating point.

Fix: the circuit's, mirror 3's cascodes in an isolated p-well (doc/notes/step_top.md). The model then agrees within 1.70 % at every compared code and corner, worst at ss_cold, code 63 (`signoff run signoff/biquad.toml`).

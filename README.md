# thule-biquad

thule-biquad is a digitally programmable second-order gm-C Butterworth lowpass (Q 0.707) for the receive baseband of a narrowband sub-GHz radio, on SKY130. Its cutoff runs from 10 kHz to 1 MHz in two ranges. A range bit scales every OTA's output mirror by ten, and a 6-bit fine code sets every OTA's tail current through a floating-point DAC, so each code step is one ratio of cutoff.

```
 vin ──► x_in ──► x ──► x_int2 ──► y ──► buffer ──► vout (5 pF)
           ▲      │C1               │C2
           └──── x_int1 ◄───────────┤
                        x_damp ◄────┘
 biquad_ctrl (registers, trim, fine law) ──► rng, man[7:0] of all four ota_prog, exp[2:0] of bias ──► vbt
```

| Cell | File | Contents |
|---|---|---|
| ota_prog | cells/ota_prog.spice | Krummenacher pair, level-shifted mirrors 1 and 2, cascoded mirror 3, range switch, mantissa tail DAC on vbt |
| bias | cells/bias.spice | exponent reference of the tail DAC (vbt), shared by the four OTAs, and 5 uA to the buffer, from IREF = 5 uA |
| vcm_gen | cells/vcm_gen.spice | vcm = 0.68 vdd from res_high_po, MIM decoupled |
| buffer | cells/buffer.spice | two-stage Miller buffer, level-shifted load, NMOS second stage |
| biquad_core | cells/biquad_core.spice | the filter, included by the decks |
| biquad_ctrl | rtl/biquad_ctrl.sv | control registers, trim adders, fine law |

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads). None comes from an extracted layout or the model, which do not exist yet. Every figure in the table and the two paragraphs after it is from the `signoff run signoff/biquad.toml` that `.ci/run` made on a fresh clone (four corners, 20 mismatch samples at tt, about 8 minutes on 8 cores, SIGNOFF OPEN). The tt column can be repeated with `signoff sim signoff/biquad.toml BENCH --corner tt`, where BENCH is the bench named in the last column.

| Figure | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|
| gain at 200 kHz, 1 MHz setting written through biquad_ctrl (dB) | -0.11 | -0.18 | -0.08 | -0.08 | whole |
| gain at 5 MHz, same run (dB) | -25.2 | -24.9 | -27.0 | -26.5 | whole |
| cutoff of the lowest and highest code (kHz) | 6.57, 1535 | 4.96, 1130 | 9.06, 2247 | 6.37, 1544 | ac |
| Q at the 1 MHz and 10 kHz settings | 0.708, 0.739 | 0.708, 0.736 | 0.708, 0.742 | 0.715, 0.733 | ac |
| smallest and largest code step (%) | 4.26, 5.67 | 4.07, 5.70 | 4.14, 5.71 | 4.31, 5.76 | steps |
| cutoff after trim to 100 kHz, low and high range (%) | -2.40, -1.57 | -0.94, -0.35 | -0.06, +0.87 | -1.45, +0.04 | trim |
| cutoff after trim to 10 kHz (low) and 1 MHz (high) (%) | -1.93, +0.06 | +0.71, -1.26 | -0.37, -0.79 | -5.07, +5.08 | trim |
| THD, 200 mVpp at 200 kHz, 1 MHz setting (dBc) | -44.9 | -44.7 | -44.1 | -40.1 | thd |
| dynamic range at the 1 MHz and 10 kHz settings (dB) | 54.9, 50.4 | 54.8, 50.4 | 54.8, 50.4 | 54.1, 50.0 | dr |
| step overshoot of ota_prog, worst of four codes (%) | 4.6 | 3.6 | 6.1 | 7.4 | ota_step |
| buffer phase margin into 5 pF (deg) | 79 | 84 | 74 | 87 | buffer |
| supply current at the 1 MHz setting (mA) | 0.497 | | | | idd |

Over 20 mismatch samples at tt, Q spans 0.692 to 0.721 at the 1 MHz setting and 0.717 to 0.775 at the 10 kHz setting, and the smallest code step is 2.39 %. The control logic's bench has 0 failures and 0 unknown outputs after reset, and after the stock flow it has no violations, 18.9 ns of setup slack and 0.15 ns of hold slack.

### Untrimmed cutoff spread

The cutoff at a fixed code moves with process, supply and temperature, and the trim takes it out. The ac bench prints the cutoff at the two named settings and at the ratio table's reference codes (schematic).

| Setting | tt | ss_hot | ff_cold | ss_cold | Spread |
|---|---|---|---|---|---|
| 1 MHz setting (high, code 54), kHz | 1001 | 758 | 1415 | 1005 | -24 % to +41 % |
| 10 kHz setting (low, code 8), kHz | 9.81 | 7.43 | 13.46 | 9.49 | -24 % to +37 % |
| high-range reference (code 7), kHz | 98.4 | 73.8 | 136.3 | 95.2 | -25 % to +38 % |
| low-range reference (code 54), kHz | 97.6 | 74.6 | 136.5 | 98.6 | -24 % to +40 % |

The fine law comes from `make law` and the ratio table from `make ratio-table`, both simulations of the schematic at tt. The rows not yet met, and the parts not yet built, are listed in signoff/pending, which CI prints.

## Tools and set-up

The project needs the SKY130 PDK under PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD-flow-scripts and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.

On a fresh machine two commands do the set-up and the main job:

```
python3 -m pip install -e '.[test,plot]' && make demo     # the whole filter at tt, its response printed
python3 -m pip install -e '.[test,plot]' && make test     # the tests
```

`make demo` writes build/response_tt.png. CI (.ci/run) installs what it uses, builds from source, runs the tests and then `signoff run` on every configuration in signoff/.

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
| ota_prog | cells/ota_prog.spice, layout/ota_prog.tcl | Krummenacher pair, level-shifted mirrors 1 and 2, cascoded mirror 3, range switch, mantissa tail DAC on vbt; drawn in Magic from the kit's generators |
| bias | cells/bias.spice | exponent reference of the tail DAC (vbt), shared by the four OTAs, and 5 uA to the buffer, from IREF = 5 uA |
| vcm_gen | cells/vcm_gen.spice | vcm = 0.68 vdd from res_high_po, MIM decoupled |
| buffer | cells/buffer.spice | two-stage Miller buffer, level-shifted load, NMOS second stage |
| biquad_core | cells/biquad_core.spice | the filter, included by the decks |
| biquad_ctrl | rtl/biquad_ctrl.sv | control registers, trim adders, fine law |

## Results

ota_prog is drawn (layout/ota_prog.tcl), and every figure below comes from the filter with the extracted ota_prog placed back four times; bias, vcm_gen and buffer are still schematics with junction areas and estimated wire loads. None comes from the model, which does not exist yet. The table and the paragraphs after it are from the `signoff run signoff/biquad.toml` that `.ci/run` made on a fresh clone (four corners, 20 mismatch samples at tt; the whole CI took about 15 minutes on 8 cores; every failed row is on the pending list, so the verdict is SIGNOFF OPEN). The tt column can be repeated with `signoff sim signoff/biquad.toml BENCH --corner tt`, where BENCH is the bench named in the last column.

| Figure | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|
| gain at 200 kHz, 1 MHz setting written through biquad_ctrl (dB) | -0.13 | -0.20 | -0.10 | -0.11 | whole |
| gain at 5 MHz, same run (dB) | -31.7 | -33.7 | -25.9 | -32.6 | whole |
| cutoff of the lowest and highest code (kHz) | 6.66, 1535 | 5.04, 1148 | 9.15, 2255 | 6.35, 1591 | ac |
| Q at the 1 MHz and 10 kHz settings | 0.697, 0.738 | 0.695, 0.733 | 0.700, 0.743 | 0.703, 0.728 | ac |
| smallest and largest code step (%) | 3.97, 5.56 | 3.84, 5.67 | 3.75, 5.67 | 4.39, 6.29 | steps |
| cutoff after trim to 100 kHz, low and high range (%) | +2.60, +1.11 | -1.49, -1.76 | +0.03, -0.82 | +2.85, +1.13 | trim |
| cutoff after trim to 10 kHz (low) and 1 MHz (high) (%) | -0.36, -0.16 | +2.28, -2.05 | -3.75, -0.37 | -5.04, +4.61 | trim |
| THD, 200 mVpp at 200 kHz, 1 MHz setting (dBc) | -46.3 | -45.2 | -45.7 | -42.8 | thd |
| dynamic range at the 1 MHz and 10 kHz settings (dB) | 56.2, 50.6 | 55.7, 50.6 | 56.0, 50.6 | 55.7, 50.2 | dr |
| step overshoot of ota_prog, worst of four codes (%) | 4.3 | 12.6 | 5.2 | 7.6 | ota_step |
| buffer phase margin into 5 pF (deg) | 79 | 84 | 74 | 87 | buffer |
| supply current at the 1 MHz setting (mA) | 0.580 | | | | idd |

Over 20 mismatch samples at tt, Q spans 0.686 to 0.708 at the 1 MHz setting and 0.713 to 0.762 at the 10 kHz setting, and the smallest code step is 2.24 %. The largest code step misses its 6 % at ss_cold, at the two top codes of the high range (6.29 and 6.28 %), and is listed in signoff/pending (doc/notes/step_top.md). The control logic's bench has 0 failures and 0 unknown outputs after reset, and after the stock flow it has no violations, 18.97 ns of setup slack and 0.24 ns of hold slack.

### ota_prog alone

`signoff run signoff/ota_prog.toml` (kind analog, four corners, same CI run) passes: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, and a transconductance at the 1 MHz word of 117.2 uS (ss_hot) to 168.2 uS, against the 100 uS that the trim needs (extracted). The cell is 38,700 um2. The planted layout fault, an output unit of each mirror drawn on the input net, is caught by LVS. doc/notes/layout.md describes the floorplan and the matching, and doc/ota_prog_layout.png shows it.

### Untrimmed cutoff spread

The cutoff at a fixed code moves with process, supply and temperature, and the trim takes it out. The ac bench prints the cutoff at the two named settings and at the ratio table's reference codes (extracted ota_prog, same run).

| Setting | tt | ss_hot | ff_cold | ss_cold | Spread |
|---|---|---|---|---|---|
| 1 MHz setting (high, code 54), kHz | 998.4 | 753.2 | 1416.5 | 992.1 | -25 % to +42 % |
| 10 kHz setting (low, code 8), kHz | 9.96 | 7.56 | 13.64 | 9.50 | -24 % to +37 % |
| high-range reference (code 7), kHz | 101.1 | 76.0 | 139.3 | 96.0 | -25 % to +38 % |
| low-range reference (code 54), kHz | 97.4 | 74.3 | 136.5 | 97.4 | -24 % to +40 % |

The fine law comes from `make law` and the ratio table from `make ratio-table`, both simulations at tt with the extracted ota_prog (`make layout`). The rows not yet met, and the parts not yet built, are listed in signoff/pending, which CI prints.

## Tools and set-up

The project needs the SKY130 PDK under PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic, OpenROAD-flow-scripts and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.

On a fresh machine two commands do the set-up and the main job:

```
python3 -m pip install -e '.[test,plot]' && make demo     # the whole filter at tt, its response printed
python3 -m pip install -e '.[test,plot]' && make test     # the tests
```

`make demo` draws and extracts ota_prog (`make layout`: its GDS and netlists stay in build/layout) and writes build/response_tt.png. CI (.ci/run) installs what it uses, builds from source, runs the tests and then `signoff run` on every configuration in signoff/.

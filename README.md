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
| ota_prog | cells/ota_prog.spice, layout/ota_prog.tcl | Krummenacher pair, level-shifted mirrors 1 and 2, cascoded mirror 3, range switch, mantissa tail DAC on vbt, power-down pull-ups and pull-down; drawn in Magic from the kit's generators |
| bias | cells/bias.spice | exponent reference of the tail DAC (vbt), shared by the four OTAs, and 5 uA to the buffer, from IREF = 5 uA |
| vcm_gen | cells/vcm_gen.spice | vcm = 0.68 vdd from res_high_po, MIM decoupled |
| buffer | cells/buffer.spice | two-stage Miller buffer, level-shifted load, NMOS second stage |
| cal_replica | cells/cal_replica.spice | ota_prog on the filter's DAC word and vbt, with its two 8.1 pF integrating capacitors; the calibration cells are not in biquad_core yet (doc/notes/calibration.md) |
| cal_ref | cells/cal_ref.spice | the calibration's step and reference levels from res_high_po units, ratiometric to vdd |
| cal_switches | cells/cal_switches.spice | the replica's input, integration, park and reset switches |
| cal_comparator | cells/cal_comparator.spice | input chopper, StrongARM latch and set-reset latch |
| biquad_core | cells/biquad_core.spice | the filter, included by the decks |
| biquad_ctrl | rtl/biquad_ctrl.sv | control registers, trim adders, fine law, trim fraction, power-down bit |
| model | model/ota.va, model/buffer.va, model/biquad.spice | Verilog-A transconductor and buffer, and the filter built from them, with parameters fitted per code and corner from ota_prog and the buffer alone |

The datasheet is doc/datasheet.md.

## Results

ota_prog is drawn (layout/ota_prog.tcl), and every filter figure below comes from the filter with the extracted ota_prog placed back four times; bias, vcm_gen and buffer are still schematics with junction areas and estimated wire loads. The model row compares the Verilog-A model with that filter. The source is 10 kohm floating on vcm, and gains, swing and THD are of vout against vcm. The table and the paragraphs after it are from the `.ci/run` of commit 77cfe80 on a fresh clone (four corners, 20 mismatch samples at tt; 2449 s on 8 cores). Its verdicts were SIGNOFF OPEN for signoff/biquad.toml, open only on rows in signoff/pending (the two rows at the trimmed codes below and the calibration rows not built yet), and SIGNOFF PASS for signoff/ota_prog.toml. signoff/pending lists those rows and the tool row on LVS. doc/datasheet.md holds the full table. The tt column can be repeated with `signoff sim signoff/biquad.toml BENCH --corner tt`, where BENCH is the bench named in the last column.

| Figure | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|
| gain at 200 kHz, 1 MHz setting written through biquad_ctrl (dB) | -0.11 | -0.21 | -0.05 | -0.10 | whole |
| gain at 5 MHz, same run (dB) | -28.0 | -28.2 | -25.9 | -29.5 | whole |
| cutoff of the lowest and highest code (kHz) | 6.51, 1539 | 4.92, 1129 | 8.96, 2279 | 6.27, 1590 | ac |
| Q at the 1 MHz and 10 kHz settings | 0.698, 0.729 | 0.695, 0.722 | 0.704, 0.737 | 0.706, 0.723 | ac |
| smallest and largest code step (%) | 4.05, 5.70 | 4.00, 5.73 | 3.58, 5.69 | 4.36, 5.69 | steps |
| cutoff after trim to 100 kHz, low and high range (%) | +0.90, +0.92 | +1.74, +1.66 | -0.67, -1.95 | -1.47, +0.47 | trim |
| cutoff after trim to 10 kHz (low) and 1 MHz (high) (%) | +2.19, +0.02 | +0.04, +2.55 | +3.80, +0.33 | -1.71, +1.76 | trim |
| same, trim with a fraction in two steps (%) | -0.23, +0.02 | +0.04, +0.09 | +0.18, -0.05 | +0.03, +0.13 | trim |
| cutoff after trim with a fraction to 100 kHz, low and high (%) | +0.09, -0.11 | -0.07, -0.22 | -0.02, +0.12 | +0.12, -0.17 | trim |
| THD, 200 mVpp at 200 kHz, 1 MHz setting (dBc) | -44.8 | -43.7 | -44.6 | -41.9 | thd |
| dynamic range at the 1 MHz and 10 kHz settings (dB) | 56.7, 52.6 | 57.2, 53.5 | 55.3, 51.3 | 56.6, 52.5 | dr |
| THD as above at 1.98 V and 85 C, process of the corner (dBc) | -45.4 | -45.2 | -45.5 | | thd |
| dynamic range as above at 1.98 V and 85 C (dB) | 56.9, 52.6 | 57.6, 53.2 | 56.0, 52.0 | | dr |
| code the trim returns for 1 MHz | 54 | 61 | 47 | 54 | trimmed |
| THD there, 200 mVpp at one fifth of cutoff (dBc) | -44.8 | **-39.0** | **-34.5** | -41.8 | trimmed |
| smallest tail headroom, trimmed and top codes (mV) | 84 | **-44** | 238 | 27 | trimmed |
| dynamic range at the trimmed 1 MHz and 10 kHz codes (dB) | 56.7, 52.6 | 51.8, 53.9 | 53.3, 51.0 | 56.6, 52.5 | dr_trimmed |
| step overshoot of ota_prog, smallest and largest of four codes (%) | 0.0, 5.5 | 0.0, 5.5 | 0.0, 5.9 | 0.0, 4.8 | ota_step |
| buffer phase margin into 5 pF (deg) | 71 | 74 | 67 | 74 | buffer |
| model cutoff against the transistors, largest error (%) | 0.95 | 0.97 | 0.99 | 1.81 | model |
| supply current at the 1 MHz setting and one code above (mA) | 0.545, 0.593 | | | | idd |
| current from vdd in power-down (nA) | 6.0 | 13.7 | 3.2 (729 at 85 C) | 2.0 | pd |
| wake-up from pd falling to vout within 1 % (us) | 10.6 | 13.1 | 8.7 | 12.6 | pd |
| power-down through the register port: lines wrong, current (nA) | 0, 58 | 0, 102 | 0, 28 | 0, 78 | whole_pd |

The figures in bold miss their rows (thd_trimmed_1mhz at most -40 dBc, tail_headroom_mv at least 0 mV), which stand in signoff/pending. A trimmed part runs at the code its trim returns, and one pair geometry spreads its overdrive about three times from the fast cold part to the slow hot one: the fast part's pair is too near weak inversion for its third harmonic, and the slow hot part's tail units fall under 4 UT at the top codes. doc/notes/trimmed_thd.md records three attempts and a hand-set prototype of the next step, switched triode segments, which met -40 dBc at both corners on the schematic.

The rows at 1.98 V and 85 C (thd_hot_high_supply, dr_1mhz_hot_high_supply, dr_10khz_hot_high_supply) run the thd and dr benches with the transistors and passives of tt, ss_hot and ff_cold at that supply and temperature, which no corner reaches. There the buffer's input device once left saturation, and its second stage was resized for it (doc/notes/buffer_headroom.md).

Over 20 mismatch samples at tt, Q spans 0.690 to 0.706 at the 1 MHz setting and 0.715 to 0.745 at the 10 kHz setting, the smallest code step is 1.35 %, and its mean less three standard deviations is 1.36 % (row monotonic_3sigma, at least 1 %). Every trim takes the ratio table at the corner's temperature (doc/notes/trim_drift.md). Q stays within the 5 % stretch rows at every corner. The cutoff reaches 1129 kHz at ss_hot, short of the 1.5 MHz stretch row, because the tail units are already under 4 UT at the top codes there. The control logic drives the Verilog-A model in its bench with 0 failures and 0 unknown outputs after reset, and after the stock flow it has no violations, 18.46 ns of setup slack and 0.10 ns of hold slack.

That CI run missed its 30-minute aim. Its spec phase took 1882 s. The same phase of the tree before the rows at 1.98 V and 85 C (commit b940091, `signoff run signoff/biquad.toml --only spec`) took 1606 s on the same machine, against 773 s in the clean-clone CI run of e5a0e73, whose filter and benches are the same, so the machine ran about twice as slow and the three new rows add about 280 s.

### ota_prog alone

`signoff run signoff/ota_prog.toml` (kind analog, four corners, same run) passes: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, a transconductance at the 1 MHz word of 119.2 uS (ss_hot) to 173.0 uS against the 100 uS that the trim needs, and an excess phase at 1 MHz of 2.7 to 3.9 degrees of lag against the 5.05 degrees that Q's budget leaves (extracted). The cell is 40,727 um2 (GDS bounding box). `make layout` also compares the extracted unit counts with the schematic exactly, because signoff's LVS compares merged widths within 1 %. The planted layout fault, the ten output units of each mirror drawn on the input net, is caught by LVS. doc/notes/layout.md describes the floorplan and the matching, and doc/ota_prog_layout.png shows it.

### Untrimmed cutoff spread

The cutoff at a fixed code moves with process, supply and temperature, and the trim takes it out. The ac bench prints the cutoff at the two named settings and at the ratio table's reference codes (extracted ota_prog, same run).

| Setting | tt | ss_hot | ff_cold | ss_cold | Spread |
|---|---|---|---|---|---|
| 1 MHz setting (high, code 54), kHz | 1000.2 | 752.5 | 1434.3 | 1017.5 | -25 % to +43 % |
| 10 kHz setting (low, code 9), kHz | 10.22 | 7.75 | 14.00 | 9.83 | -24 % to +37 % |
| high-range reference (code 7), kHz | 100.9 | 75.5 | 139.9 | 96.3 | -25 % to +39 % |
| low-range reference (code 55), kHz | 100.9 | 76.6 | 143.2 | 103.8 | -24 % to +42 % |

The fine law comes from `make law` at tt and the ratio tables from `make ratio-table` at typical process and -40, 27 and 85 C, all with the extracted ota_prog (`make layout`). `make records` writes the operating point of every device of one ota_prog and the buffer, the noise by device and the DC levels of x and y at each corner (doc/records/). A row that is not met, or a part that is not built, is listed in signoff/pending, which CI prints.

## Tools and set-up

The project needs the tools below. They come with the machine image, except the Python packages, which `pip` installs from PyPI, and make and patch, which .ci/run installs from Debian's packages when they are missing. .ci/run checks every tool, PDK_ROOT and FLOW_HOME before it builds, and prints the versions it found.

| Tool | Version run here | Used for |
|---|---|---|
| SKY130 PDK (sky130A under PDK_ROOT) | as installed | models, Magic and netgen rules |
| ngspice | 45, with d_cosim and OSDI | every bench |
| OpenVAF (OpenVAF-reloaded) | as installed, no version string | the Verilog-A model |
| Icarus Verilog | 13.0 | logic benches and d_cosim |
| Yosys | 0.69 | the flow's synthesis |
| OpenROAD and OpenROAD-flow-scripts (FLOW_HOME) | 26Q2 | the logic's flow |
| Magic | 8.3.629 | layout and extraction |
| netgen | 1.5.321 | LVS, through signoff |
| KLayout and its Python module | 0.30.8 (module 0.30.12) | DRC through signoff, layout area and picture |
| Python packages numpy, scipy, pytest, matplotlib | from PyPI | measurements, trim, tests, plots |
| `signoff` | 1.6c | the project's sign-off |

`signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.

On a fresh machine two commands do the set-up and the main job:

```
python3 -m pip install -e '.[test,plot]' && make demo     # the whole filter at tt, its response printed
python3 -m pip install -e '.[test,plot]' && make test     # the tests
```

`make demo` draws and extracts ota_prog (`make layout`: its GDS and netlists stay in build/layout) and writes build/response_tt.png. `make model` compiles the Verilog-A model into build/model, and `make codemap` runs the model at all 128 settings and every corner into doc/codemap.csv and doc/codemap.png, about five minutes on 8 cores. `make cal-table` writes the calibration's replica-to-cutoff correction (rtl/cal_table.svh, with its figures in rtl/cal_table.csv) from a typical filter sweep and replica integrations, about five minutes. The datasheet's tables and plots come from a `signoff run signoff/biquad.toml` through `make datasheet` (tools/make_datasheet_table.py and tools/plot_datasheet.py). CI (.ci/run) installs what it uses, builds from source, runs the tests and then `signoff run` on every configuration in signoff/.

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
| model | model/ota.va, model/buffer.va, model/biquad.spice | Verilog-A transconductor and buffer, and the filter built from them, with parameters fitted per code and corner from ota_prog and the buffer alone |

The datasheet is doc/datasheet.md.

## Results

ota_prog is drawn (layout/ota_prog.tcl), and every filter figure below comes from the filter with the extracted ota_prog placed back four times; bias, vcm_gen and buffer are still schematics with junction areas and estimated wire loads. The model row compares the Verilog-A model with that filter. The table and the paragraphs after it are from the `.ci/run` of commit b0fd87d on a fresh clone (four corners, 20 mismatch samples at tt; 853 s on 8 cores), whose verdicts were SIGNOFF PASS for signoff/biquad.toml and for signoff/ota_prog.toml. signoff/pending is empty. doc/datasheet.md holds the full table. The tt column can be repeated with `signoff sim signoff/biquad.toml BENCH --corner tt`, where BENCH is the bench named in the last column.

| Figure | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|
| gain at 200 kHz, 1 MHz setting written through biquad_ctrl (dB) | -0.14 | -0.21 | -0.10 | -0.11 | whole |
| gain at 5 MHz, same run (dB) | -31.8 | -33.8 | -25.9 | -32.7 | whole |
| cutoff of the lowest and highest code (kHz) | 6.57, 1537 | 4.96, 1150 | 9.06, 2260 | 6.30, 1580 | ac |
| Q at the 1 MHz and 10 kHz settings | 0.700, 0.731 | 0.698, 0.726 | 0.701, 0.736 | 0.705, 0.725 | ac |
| smallest and largest code step (%) | 3.87, 5.54 | 3.91, 5.75 | 3.70, 5.56 | 4.25, 5.64 | steps |
| cutoff after trim to 100 kHz, low and high range (%) | -2.34, +0.44 | -1.26, +2.12 | +0.02, -1.84 | -2.25, 0.00 | trim |
| cutoff after trim to 10 kHz (low) and 1 MHz (high) (%) | -1.83, -0.02 | +1.20, +3.39 | +0.11, -0.73 | -0.93, -0.16 | trim |
| THD, 200 mVpp at 200 kHz, 1 MHz setting (dBc) | -46.2 | -44.6 | -45.8 | -43.4 | thd |
| dynamic range at the 1 MHz and 10 kHz settings (dB) | 56.2, 50.7 | 55.5, 50.7 | 56.0, 50.7 | 55.9, 50.3 | dr |
| step overshoot of ota_prog, worst of four codes (%) | 4.1 | 13.5 | 5.8 | 4.8 | ota_step |
| buffer phase margin into 5 pF (deg) | 79 | 84 | 74 | 87 | buffer |
| model cutoff against the transistors, largest error (%) | 1.01 | 0.89 | 1.13 | 1.70 | model |
| supply current at the 1 MHz setting (mA) | 0.597 | | | | idd |

Over 20 mismatch samples at tt, Q spans 0.688 to 0.708 at the 1 MHz setting and 0.709 to 0.754 at the 10 kHz setting, and the smallest code step is 2.25 %. Every trim takes the ratio table at the corner's temperature (doc/notes/trim_drift.md). Q stays within the 5 % stretch rows at every corner. The cutoff reaches 1150 kHz at ss_hot, short of the 1.5 MHz stretch row. Reaching it would take about 1.5 times the tail current at the top codes, where the tail units already sit near triode, and a span per range that the 6 % step limit leaves no room for, because the high range's bottom code is pinned by the 100 kHz trim at ff_cold. The control logic's bench has 0 failures and 0 unknown outputs after reset, and after the stock flow it has no violations, 18.96 ns of setup slack and 0.20 ns of hold slack.

### ota_prog alone

`signoff run signoff/ota_prog.toml` (kind analog, four corners, on the same commit) passes: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, and a transconductance at the 1 MHz word of 119.4 uS (ss_hot) to 171.6 uS, against the 100 uS that the trim needs (extracted). The cell is 39,333 um2. The planted layout fault, an output unit of each mirror drawn on the input net, is caught by LVS. doc/notes/layout.md describes the floorplan and the matching, and doc/ota_prog_layout.png shows it.

### Untrimmed cutoff spread

The cutoff at a fixed code moves with process, supply and temperature, and the trim takes it out. The ac bench prints the cutoff at the two named settings and at the ratio table's reference codes (extracted ota_prog, same run).

| Setting | tt | ss_hot | ff_cold | ss_cold | Spread |
|---|---|---|---|---|---|
| 1 MHz setting (high, code 54), kHz | 999.9 | 753.7 | 1420 | 998.4 | -25 % to +42 % |
| 10 kHz setting (low, code 8), kHz | 9.82 | 7.44 | 13.47 | 9.39 | -24 % to +37 % |
| high-range reference (code 7), kHz | 100.4 | 75.5 | 138.5 | 95.7 | -25 % to +38 % |
| low-range reference (code 54), kHz | 97.7 | 74.3 | 137.1 | 97.8 | -24 % to +40 % |

The fine law comes from `make law` at tt and the ratio tables from `make ratio-table` at typical process and -40, 27 and 85 C, all with the extracted ota_prog (`make layout`). A row that is not met, or a part that is not built, is listed in signoff/pending, which CI prints.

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

`make demo` draws and extracts ota_prog (`make layout`: its GDS and netlists stay in build/layout) and writes build/response_tt.png. `make model` compiles the Verilog-A model into build/model, and `make codemap` runs the model at all 128 settings and every corner into doc/codemap.csv and doc/codemap.png, about five minutes on 8 cores. The datasheet's tables and plots come from a `signoff run signoff/biquad.toml` through `make datasheet` (tools/make_datasheet_table.py and tools/plot_datasheet.py). CI (.ci/run) installs what it uses, builds from source, runs the tests and then `signoff run` on every configuration in signoff/.

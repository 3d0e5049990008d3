# thule-biquad

thule-biquad is a digitally programmable second-order gm-C Butterworth lowpass (Q 0.707) for the receive baseband of a narrowband sub-GHz radio, on SKY130. Its cutoff runs from 10 kHz to 1 MHz in two ranges. A range bit scales every OTA's output mirror by ten, and a 6-bit fine code sets every OTA's tail current through a floating-point DAC, so each code step is one ratio of cutoff.

```
 vin ──► x_in ──► x ──► x_int2 ──► y ──► buffer ──► vout (5 pF)
           ▲      │C1               │C2
           └──── x_int1 ◄───────────┤
                        x_damp ◄────┘
 biquad_ctrl (registers, trim, fine law) ──► rng, man[7:0], exp[2:0] of all four ota_prog
```

| Cell | File | Contents |
|---|---|---|
| ota_prog | cells/ota_prog.spice | Krummenacher pair, level-shifted mirrors 1 and 2, mirror 3, range switch, tail DAC |
| bias | cells/bias.spice | 1 uA to each OTA and 5 uA to the buffer from IREF = 5 uA |
| vcm_gen | cells/vcm_gen.spice | vcm = 0.68 vdd from res_high_po, MIM decoupled |
| buffer | cells/buffer.spice | two-stage Miller buffer, level-shifted load, NMOS second stage |
| biquad_core | cells/biquad_core.spice | the filter, included by the decks |
| biquad_ctrl | rtl/biquad_ctrl.sv | control registers, trim adders, fine law |

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads), from the run named beside it. No figure here comes from an extracted layout or the model, which do not exist yet.

| Figure | Value | Run |
|---|---|---|
| gain at 200 kHz, 1 MHz setting written through biquad_ctrl | -0.25 dB | `signoff sim signoff/biquad.toml whole --corner tt` |
| gain at 5 MHz, same run | -27.4 dB | same run |
| cutoff at the 1 MHz setting (high range, code 54) | 1000 kHz | `signoff sim signoff/biquad.toml ac --corner tt` |
| cutoff at the 10 kHz setting (low range, code 9) | 9.97 kHz | same run |
| Q at the 1 MHz and 10 kHz settings | 0.700, 0.720 | same run |
| smallest and largest code step, both ranges | 4.76 %, 7.28 % | `signoff sim signoff/biquad.toml steps --corner tt` |
| cutoff after trim to 100 kHz, low and high range | -1.08 %, +2.56 % | `signoff sim signoff/biquad.toml trim --corner tt` |
| cutoff after trim to 10 kHz (low) and 1 MHz (high) | -0.27 %, +0.04 % | same run |
| buffer phase margin into 5 pF | 74 deg | `signoff sim signoff/biquad.toml buffer --corner tt` |
| supply current at the 1 MHz setting | 0.406 mA | `signoff sim signoff/biquad.toml idd --corner tt` |
| control logic bench failures, unknown outputs after reset | 0, 0 | `signoff sim signoff/biquad.toml logic` |
| control logic after the stock flow: violations, setup and hold slack | 0, 19.0 ns, 0.21 ns | `bash flow/run_flow.sh` |

The fine law comes from `make law` and the ratio table from `make ratio-table`, both simulations of the schematic at tt.

The rows not yet met, with their figures, are listed in signoff/pending, which CI prints.

## Tools and set-up

The project needs the SKY130 PDK under PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD-flow-scripts and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.

On a fresh machine two commands do the set-up and the main job:

```
python3 -m pip install -e '.[test,plot]' && make demo     # the whole filter at tt, its response printed
python3 -m pip install -e '.[test,plot]' && make test     # the tests
```

`make demo` writes build/response_tt.png. CI (.ci/run) installs what it uses, builds from source, runs the tests and then `signoff run` on every configuration in signoff/.

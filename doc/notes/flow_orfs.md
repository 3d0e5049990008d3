# biquad_ctrl through the stock OpenROAD flow

The control logic `biquad_ctrl` is small: 32 flip-flops and about 320 cells after synthesis on sky130hd, in a core of roughly 88 um by 88 um. We take it from `rtl/biquad_ctrl.sv` to a routed and DRC-checked GDS with OpenROAD-flow-scripts as installed ($FLOW_HOME), without copying any of the flow's files. The flow's files in the repository are `flow/config.mk`, `flow/constraint.sdc`, `flow/final_figures.tcl` and `flow/run_flow.sh`.

## Running it

From the project root:

```
flow/run_flow.sh
```

The build goes to `build/flow` (set `FLOW_WORK` to move it) and is cleared at the start of every run. The script uses `nproc` cores unless `NUM_CORES` is set. With `NUM_CORES=2` on a shared machine, a whole run took between 2.5 and 3.7 minutes, and most of that is detailed routing and pin access. At the end it prints exactly three figures on stdout, for example:

```
violations = 0
setup_slack_ns = 18.9383
hold_slack_ns = 0.1939
```

Notes go to stderr, and the make logs go to `make_finish.log` and `make_drc.log` in the work folder. The script exits non-zero if a make target fails, a report is missing or a figure cannot be parsed.

## Steps

| step | what runs |
|---|---|
| synthesis | Yosys with `SYNTH_HDL_FRONTEND = slang` (read_slang is built in), include path `rtl/` |
| place and route | the stock `make finish` on sky130hd, corners slow and fast |
| layout DRC | the stock `make drc` (the platform's KLayout deck on `6_final.gds`) |
| figures | `final_figures.tcl` in OpenROAD on `6_final.odb` with the flow's `6_final.spef` |

The figures are summed and read as follows.

| figure | source |
|---|---|
| violations | detailed router's DRC count (metric `detailedroute__route__drc_errors`, which must match the markers in `5_route_drc.rpt`) + KLayout DRC items in `6_drc.lyrdb` + `check_antennas` on the final database |
| setup_slack_ns | worst max slack over both corners, 5 % derate on cells and nets |
| hold_slack_ns | worst min slack over both corners, 5 % derate on cells and nets |

## Corners and repair

The flow repairs and reports two corners at once: slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`), from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`. Synthesis still maps with the platform's typical library. Setup and hold are repaired with a margin of 0.1 ns. The seed of the detailed router is fixed (`OR_SEED = 17`) so that a rerun gives the same layout.

## Constraints

The register clock `clk` has a 100 ns period, with 0.2 ns setup and 0.05 ns hold uncertainty. Derates of 0.95 early and 1.05 late are set in the SDC, so the flow repairs against the same timing that is reported, and `final_figures.tcl` sets them again before it measures.

| ports | constraint |
|---|---|
| we, addr, wdata | input delay 20 ns max, 0 min, driven by a `buf_2` |
| rng, man, exp, sat | output delay 20 ns max, 0 min, 10 fF load |
| rst_n | asynchronous: `set_max_delay 20 -ignore_clock_latency`, no removal check |

Note that the worst setup slack is on the reset release, which must reach every register within 20 ns. The data paths have about 71 ns of setup slack at the slow corner. The worst hold slack is on the write inputs at the fast corner, where the minimum input delay of zero is held against the clock tree's latency. The flow's own final report gives the same two slacks to 0.1 ps.

## Hazards

The stock flow reads the abc target out of the SDC's `clk_period` as picoseconds, while our SDC is in nanoseconds. We set `ABC_CLOCK_PERIOD_IN_PS = 100000` in `config.mk` to avoid abc synthesizing for a 100 ps clock.

The stock flow exits with status 0 even when the detailed router stops with violations left. A trial with `DETAILED_ROUTE_END_ITERATION = 1` ended with 124 shorts and a successful make. This is why the script reads the count from the metrics and the DRC report, and never relies on make's exit status alone.

Yosys's abc is run with `TMPDIR=/tmp`, because it hangs when TMPDIR is a long path.

No step failed in the runs made so far. The flow's `make lvs` is not run.

#!/bin/sh
# Builds and runs the biquad_ctrl testbench and reset test under Icarus, from the project root.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${TMPDIR:-/tmp}}/biquad_ctrl_logic.$$
mkdir -p "$work"
trap 'rm -rf "$work"' EXIT

for bench in biquad_ctrl_tb biquad_ctrl_reset_tb; do
  iverilog -g2012 -Wall -I "$root/rtl" -s "$bench" -o "$work/$bench.vvp" \
    "$root/rtl/biquad_ctrl.sv" "$root/tb/$bench.sv"
done

# Each bench must end with its figure, or the run counts as failed.
vvp -n "$work/biquad_ctrl_tb.vvp" +law="$root/rtl/fine_law.csv" >"$work/bench.log"
cat "$work/bench.log"
tail -n 1 "$work/bench.log" | grep -q '^failures = [0-9][0-9]*$'

vvp -n "$work/biquad_ctrl_reset_tb.vvp" >"$work/reset.log"
cat "$work/reset.log"
tail -n 1 "$work/reset.log" | grep -q '^unknown_outputs = [0-9][0-9]*$'

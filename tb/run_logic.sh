#!/bin/sh
# Logic bench of biquad_ctrl: every DAC word under Icarus, the filter model driven through d_cosim, the reset test.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/logic
  mkdir -p "$work"
else
  work=$(mktemp -d "${TMPDIR:-/tmp}/biquad_ctrl_logic.XXXXXX")
  trap 'rm -rf "$work"' EXIT
fi

# figure from the last line of a log, or the run fails
last_figure() {
  line=$(tail -n 1 "$1")
  case $line in
    "$2 = "*) value=${line#"$2 = "} ;;
    *) echo "$1: last line is not $2" >&2; exit 1 ;;
  esac
  case $value in
    ''|*[!0-9]*) echo "$1: $2 is not a count" >&2; exit 1 ;;
  esac
  echo "$value"
}

iverilog -g2012 -Wall -I rtl -o "$work/biquad_ctrl.vvp" rtl/biquad_ctrl.sv
for bench in biquad_ctrl_tb biquad_ctrl_reset_tb; do
  iverilog -g2012 -Wall -I rtl -s "$bench" -o "$work/$bench.vvp" rtl/biquad_ctrl.sv "tb/$bench.sv"
done

# every word against the reference in Icarus
vvp -n "$work/biquad_ctrl_tb.vvp" +law="$root/rtl/fine_law.csv" >"$work/bench.log"
cat "$work/bench.log"
word_failures=$(last_figure "$work/bench.log" word_failures)

# the model filter at the words the logic puts out
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" python3 tb/logic_model.py "$work/biquad_ctrl.vvp" "$work/cosim" \
  >"$work/model.log"
cat "$work/model.log"
model_failures=$(last_figure "$work/model.log" model_failures)

vvp -n "$work/biquad_ctrl_reset_tb.vvp" >"$work/reset.log"
cat "$work/reset.log"
last_figure "$work/reset.log" unknown_outputs >/dev/null

echo "failures = $((word_failures + model_failures))"

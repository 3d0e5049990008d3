#!/bin/sh
# Logic bench of biquad_ctrl: every DAC word under Icarus, the filter model driven through d_cosim, the reset test,
# the calibration against a behavioural comparator.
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

# The benches build against the test correction tables, which Icarus finds ahead
# of rtl/cal_table.svh because their folders come first. The product build with
# the generated table is compiled on its own at the end.
zero=tests/cases/cal_table_zero
mixed=tests/cases/cal_table_mixed
iverilog -g2012 -Wall -I "$zero" -I rtl -o "$work/biquad_ctrl.vvp" rtl/biquad_ctrl.sv
for bench in biquad_ctrl_tb biquad_ctrl_reset_tb; do
  iverilog -g2012 -Wall -I "$zero" -I rtl -s "$bench" -o "$work/$bench.vvp" rtl/biquad_ctrl.sv "tb/$bench.sv"
done
for table in "$zero" "$mixed"; do
  iverilog -g2012 -Wall -I "$table" -I rtl -s biquad_cal_tb -o "$work/$(basename "$table").vvp" \
    rtl/biquad_ctrl.sv tb/biquad_cal_tb.sv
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

# calibration searches against the behavioural comparator, then each search against the Python reference
cal_failures=0
calibrate() {
  name=$1
  vvp -n "$work/$name.vvp" +law="$root/rtl/fine_law.csv" >"$work/$name.log"
  echo "$name:"
  grep -v '^case ' "$work/$name.log"
  count=$(last_figure "$work/$name.log" cal_failures)
  cal_failures=$((cal_failures + count))
  PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" python3 tb/cal_reference.py "$work/$name.log" "$2" \
    >"$work/${name}_reference.log"
  cat "$work/${name}_reference.log"
  count=$(last_figure "$work/${name}_reference.log" reference_failures)
  cal_failures=$((cal_failures + count))
}
for table in "$zero" "$mixed"; do
  calibrate "$(basename "$table")" "$table/cal_table.svh"
done

# the product build, with the generated correction table, and its searches
product_failures=0
if iverilog -g2012 -Wall -I rtl -o "$work/product.vvp" rtl/biquad_ctrl.sv >"$work/product.log" 2>&1 \
    && iverilog -g2012 -Wall -I rtl -s biquad_cal_tb -o "$work/cal_product.vvp" rtl/biquad_ctrl.sv tb/biquad_cal_tb.sv \
    >>"$work/product.log" 2>&1; then
  calibrate cal_product rtl/cal_table.svh
else
  sed 's/^/product build: /' "$work/product.log"
  [ -f rtl/cal_table.svh ] || echo "product build: rtl/cal_table.svh is missing"
  product_failures=1
fi
echo "cal_failures = $cal_failures"
echo "product_failures = $product_failures"

echo "failures = $((word_failures + model_failures + cal_failures + product_failures))"

#!/usr/bin/env bash
# Takes biquad_ctrl through the stock OpenROAD flow on sky130hd and prints its violations and slack.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_dir=$root/flow
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-$(nproc)}

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

for name in FLOW_HOME PDK_ROOT; do
  [ -n "${!name:-}" ] || fail "$name is not set"
done
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on the PATH"
done

# Yosys's abc hangs when TMPDIR is a long path.
export TMPDIR=/tmp

platform=sky130hd
design=biquad_ctrl
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base
results=$work/results/$platform/$design/base

# fresh build
rm -rf "$work"/{logs,objects,reports,results}/$platform/$design
mkdir -p "$work"

run_make() {
  local target=$1
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
      NUM_CORES="$cores" "$target" >"$work/make_$target.log" 2>&1; then
    tail -n 30 "$work/make_$target.log" >&2
    fail "make $target failed, see $work/make_$target.log"
  fi
}

# RTL to GDS, then the platform's KLayout DRC
start=$(date +%s)
run_make finish
run_make drc
echo "run_flow: flow done in $(( $(date +%s) - start )) s on $cores cores, in $work" >&2

# slack and antennas on the final database
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
if ! RESULTS_DIR=$results REPORTS_DIR=$reports SDC_FILE=$flow_dir/constraint.sdc \
    SLOW_LIB_FILES=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
    FAST_LIB_FILES=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -no_init -no_splash -threads "$cores" -exit "$flow_dir/final_figures.tcl" \
    >"$work/final_figures.log" 2>&1; then
  tail -n 30 "$work/final_figures.log" >&2
  fail "final_figures.tcl failed, see $work/final_figures.log"
fi

# Every count must be read from its own report, and the router's metric must
# agree with the markers in its DRC report.
python3 - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb" \
    "$work/final_figures.log" <<'EOF'
import json
import re
import sys
import xml.etree.ElementTree as ElementTree


def fail(message):
    sys.exit(f"run_flow: {message}")


route_json, route_drc, klayout_db, figures_log = sys.argv[1:]

try:
    with open(route_json) as handle:
        router = json.load(handle)["detailedroute__route__drc_errors"]
    with open(route_drc) as handle:
        markers = sum(1 for line in handle if line.startswith("violation type:"))
    items = ElementTree.parse(klayout_db).getroot().find("items")
    with open(figures_log) as handle:
        log = handle.read()
except (OSError, KeyError, ValueError, ElementTree.ParseError) as error:
    fail(f"cannot read a report: {error}")

if not isinstance(router, int) or router < 0:
    fail(f"router DRC count {router!r} is not a count")
if markers != router:
    fail(f"router reports {router} violations but its DRC file holds {markers}")
if items is None:
    fail(f"{klayout_db} has no item list")
klayout = len(items.findall("item"))

figures = {}
for name in ("antenna_violations", "setup_slack_ns", "hold_slack_ns"):
    found = re.findall(rf"^figure {name} (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        fail(f"{figures_log} holds {len(found)} values of {name}")
    figures[name] = found[0]

try:
    antenna = int(figures["antenna_violations"])
    setup = float(figures["setup_slack_ns"])
    hold = float(figures["hold_slack_ns"])
except ValueError as error:
    fail(f"unparsed figure: {error}")

print(f"run_flow: router {router}, KLayout {klayout}, antenna {antenna}", file=sys.stderr)
print(f"violations = {router + klayout + antenna}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
EOF

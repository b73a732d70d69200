#!/bin/bash
# allocator through the stock flow on sky130hd, from a clean folder
set -u
cd "$(dirname "$0")/.."
work=build/flow
rm -rf $work
mkdir -p $work
export TMPDIR=/tmp

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME=$work > $work/flow.log 2>&1; then
  tail -30 $work/flow.log >&2
  exit 1
fi

# figures from the flow's own reports
python3 - $work <<'PY' || exit 1
import json, sys
work = sys.argv[1]
reports = f"{work}/reports/sky130hd/alloc/base"
logs = f"{work}/logs/sky130hd/alloc/base"
slack = {}
for line in open(f"{reports}/6_corners.rpt"):
    corner, check, value = line.split()
    slack[f"{check}_slack_{corner}_ns"] = float(value)
names = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]
missing = [name for name in names if name not in slack]
if missing:
    sys.exit(f"no slack in the flow report for {', '.join(missing)}")
for name in names:
    print(f"{name} = {slack[name]:.3f}")
route = json.load(open(f"{logs}/5_2_route.json"))
print(f"route_violations = {int(route['detailedroute__route__drc_errors'])}")
PY

# routed decode delay at the simulation corners, read by the rows against rtl/alloc_model.spice
unset DECODE_LIBRARIES
if ! RESULTS_DIR=$work/results/sky130hd/alloc/base sta -no_init -no_splash -exit flow/decode_delay.tcl \
    > $work/decode_delay.rpt 2>&1; then
  tail -20 $work/decode_delay.rpt >&2
  exit 1
fi
python3 flow/decode_delay.py --figures $work/decode_delay.rpt

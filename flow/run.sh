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
python3 - $work <<'PY'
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

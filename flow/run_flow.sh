#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run_flow.sh  tm_ctrl through the stock OpenROAD flow
#------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/tm_ctrl/config.mk
work=$root/build/flow/tm_ctrl
results=$work/results/ihp-sg13g2/tm_ctrl/base
logs=$work/logs/ihp-sg13g2/tm_ctrl/base

if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile ]]; then
    echo "run_flow.sh: FLOW_HOME does not hold ORFS" >&2
    exit 1
fi

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)

# ---- flow ----------------------------------------------------------------------

# Every run starts empty, so synthesis reads the RTL as it stands. The KLayout
# DRC is not run: on a block this small it reports only the density rules,
# which belong to the full chip. The time-out only guards against a hung tool.
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! timeout 3600 "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ---- timing per corner and area -------------------------------------------------

if ! timeout 600 "${orfs[@]}" run RUN_SCRIPT="$root/flow/tm_ctrl/report.tcl" \
        >"$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    echo "run_flow.sh: the corner report failed, see $work/report.log" >&2
    exit 1
fi

# ---- figures -------------------------------------------------------------------

python3 - "$results" "$logs" "$work/report.log" "$((SECONDS - start))" <<'PYTHON'
import json, math, re, sys
from pathlib import Path

results, logs, report, seconds = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]

def fail(message):
    sys.exit(f"run_flow.sh: {message}")

def metric(path, key):
    if not path.is_file():
        fail(f"{path} is missing")
    value = json.loads(path.read_text()).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is missing or not a number")
    return value

for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
    if not (results / name).is_file():
        fail(f"{results / name} is missing")

text = Path(report).read_text()
slack = {(corner, check): float(value)
         for corner, check, value in re.findall(r"(?m)^slack (\w+) (setup|hold) (\S+)$", text)}
if sorted(slack) != [(corner, check) for corner in ("fast", "slow") for check in ("hold", "setup")]:
    fail(f"{report} lacks the slack of some corner")
area = re.search(r"(?m)^cell_area (\S+)$", text)
die = re.search(r"(?m)^die (\S+) (\S+)$", text)
if not area or not die:
    fail(f"{report} lacks the cell or die area")

# the worse of the flow's own report and each corner timed again
setup = min(metric(logs / "6_report.json", "finish__timing__setup__ws"),
            slack["slow", "setup"], slack["fast", "setup"])
hold = min(metric(logs / "6_report.json", "finish__timing__hold__ws"),
           slack["slow", "hold"], slack["fast", "hold"])
drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

for corner in ("slow", "fast"):
    print(f"run_flow.sh: {corner} corner, setup slack {slack[corner, 'setup']:.3f} ns,"
          f" hold slack {slack[corner, 'hold']:.3f} ns", file=sys.stderr)
width, height = float(die[1]), float(die[2])
print(f"run_flow.sh: die {width:.2f} um by {height:.2f} um ({width * height:.0f} um2),"
      f" flow run {seconds} s", file=sys.stderr)

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {int(drc)}")
print(f"area_um2 = {float(area[1]):.1f}")
PYTHON

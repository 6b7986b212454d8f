#!/usr/bin/env bash
# kohl_rail_trim flow bench
set -euo pipefail

# read the flow's reports in a finished work folder and print the three figures
report() {
    python3 - "$1" <<'PY'
import json
import math
import re
import sys

work = sys.argv[1]
base = "sky130hd/kohl_rail_trim/base"
corners = ("slow", "fast")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        with open(f"{work}/{path}") as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def metric(path, key, kind):
    try:
        value = json.loads(read(path))[key]
    except (ValueError, TypeError, KeyError):
        fail(f"{path} has no readable {key}")
    if isinstance(value, bool) or not isinstance(value, kind):
        fail(f"{path}: {key} is {value!r}")
    if kind is not int and not math.isfinite(value):
        fail(f"{path}: {key} is {value!r}")
    return value


# take each corner's worst slack and the unrouted count from the corner report
slack = {}
unrouted = None
corner_line = re.compile(r"(setup|hold)_slack_ns (\w+) (-?\d+\.\d+)")
for line in read(f"reports/{base}/6_corners.rpt").splitlines():
    found = corner_line.fullmatch(line)
    count = re.fullmatch(r"unrouted_nets (\d+)", line)
    if found and found[2] in corners and (found[1], found[2]) not in slack:
        # a slack beyond the period means the timer found no path
        if abs(float(found[3])) >= 10000:
            fail(f"6_corners.rpt: no {found[1]} path timed at {found[2]}")
        slack[found[1], found[2]] = float(found[3])
    elif count and unrouted is None:
        unrouted = int(count[1])
    else:
        fail(f"6_corners.rpt: unexpected line {line!r}")
missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in corners
           if (check, corner) not in slack]
if missing or unrouted is None:
    fail(f"6_corners.rpt lacks {', '.join(missing) or 'unrouted_nets'}")

# pick the worse corner and hold it to the final report's own figure
worst = {}
for check in ("setup", "hold"):
    worst[check] = min(slack[check, corner] for corner in corners)
    flow_figure = metric(f"logs/{base}/6_report.json", f"finish__timing__{check}__ws",
                         (int, float))
    if abs(worst[check] - flow_figure) > 0.002:
        fail(f"worst {check} slack {worst[check]} ns differs from the final report's "
             f"{flow_figure} ns")

# count the router's violations, in its metric and in its report
drc = metric(f"logs/{base}/5_2_route.json", "detailedroute__route__drc_errors", int)
listed = len(re.findall(r"^violation type:", read(f"reports/{base}/5_route_drc.rpt"), re.M))
if listed != drc:
    fail(f"5_route_drc.rpt lists {listed} violations, the router's metric {drc}")

print(f"setup_slack_ns = {worst['setup']:.4f}")
print(f"hold_slack_ns = {worst['hold']:.4f}")
print(f"violations = {drc + unrouted}")
PY
}

if [ "${1:-}" = report ]; then
    [ $# -eq 2 ] || { echo "usage: bash benches/flow.sh report WORK_DIR" >&2; exit 2; }
    report "$2"
    exit
fi

# route the logic in signoff's run folder, from a clean start
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
work=$SIGNOFF_DIR/flow
rm -rf "$work"
echo "flow: routing kohl_rail_trim in $work" >&2
flow/run_flow.sh route "$work" >&2

echo "flow: reading the flow's reports" >&2
report "$work"

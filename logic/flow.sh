#!/usr/bin/env bash
# usage: logic/flow.sh [FOLDER], from the project's root (FOLDER defaults to $SIGNOFF_DIR)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "flow.sh: name an output folder or set SIGNOFF_DIR" >&2
  exit 2
fi
work=$(realpath -m "$work")
case $work/ in
  "$flow_home"/*)
    echo "flow.sh: $work lies in the flow's own folder" >&2
    exit 2 ;;
  "$root"/*)
    if ! git -C "$root" check-ignore -q "$work/flow.log"; then
      echo "flow.sh: $work is not ignored by the repository" >&2
      exit 2
    fi ;;
esac

# the flow trusts any result it finds, so start from nothing
variant=base
for kind in logs objects reports results; do
  rm -rf "$work/$kind/ihp-sg13g2/bedro_ready/$variant"
done
mkdir -p "$work"
log=$work/flow.log
if ! (cd "$work" && make -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/logic/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=$variant NUM_CORES=2) >"$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "flow.sh: flow failed, see $log" >&2
  exit 1
fi

logs=$work/logs/ihp-sg13g2/bedro_ready/$variant
reports=$work/reports/ihp-sg13g2/bedro_ready/$variant
python3 - "$logs" "$reports" <<'PY'
import json
import re
import sys

logs, reports = sys.argv[1:]


def fail(message):
    sys.exit(f"flow.sh: {message}")


def metric(name, key):
    try:
        with open(f"{logs}/{name}") as handle:
            value = json.load(handle)[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {name} ({error})")
    if not isinstance(value, (int, float)):
        fail(f"{key} in {name} is {value!r}")
    return value


# worst path of each kind over both corners, with the corner it was found at
def worst_path(text, kind):
    section = re.search(rf"finish report_checks -path_delay {kind}\n-+\n(.*?)\n={{10}}", text, re.S)
    if not section:
        fail(f"6_finish.rpt has no report_checks -path_delay {kind}")
    corner = re.search(r"^Corner: (\S+)", section.group(1), re.M)
    slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", section.group(1), re.M)
    if not corner or not slack:
        fail(f"6_finish.rpt has no {kind} path with a corner and a slack")
    return corner.group(1), float(slack.group(1))


try:
    with open(f"{reports}/6_finish.rpt") as handle:
        report = handle.read()
except OSError as error:
    fail(str(error))

setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")
violations = metric("5_2_route.json", "detailedroute__route__drc_errors")

# The metrics are the worst over both corners. They count as the slow corner's
# setup and the fast corner's hold only where the worst path lies there. The
# metrics keep six digits and the report two decimals.
for kind, corner, value in (("max", "slow", setup), ("min", "fast", hold)):
    found, slack = worst_path(report, kind)
    if found != corner:
        fail(f"worst {kind} path is at the {found} corner, not the {corner} one")
    if abs(slack - value) > 0.01 + 1e-5 * abs(value):
        fail(f"{kind} slack {slack} in 6_finish.rpt differs from {value} in 6_report.json")

print(f"setup_slack_ns = {setup}")
print(f"hold_slack_ns = {hold}")
print(f"route_violations = {int(violations)}")
PY

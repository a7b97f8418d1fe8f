#!/usr/bin/env bash
# usage: logic/logictb.sh [FOLDER], where SIGNOFF_DIR takes precedence over FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${1:-}}
if [ -z "$work" ]; then
  echo "logictb.sh: name an output folder or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

# the simulation ends on its own watchdog in simulated time, not on a wall-clock limit
cd "$root"
rm -f "$work/logictb" "$work/logictb.log"
if ! iverilog -g2012 -I model -s bedro_tb -o "$work/logictb" \
    logic/bedro_tb.sv model/bedro.sv logic/bedro_ready.sv >"$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  echo "logictb.sh: compilation failed" >&2
  exit 1
fi

status=0
vvp -n "$work/logictb" >"$work/logictb.log" 2>&1 || status=$?
grep '^fail at ' "$work/logictb.log" >&2 || true
if [ "$status" -ne 0 ]; then
  tail -n 20 "$work/logictb.log" >&2
  echo "logictb.sh: simulation exited with status $status, see $work/logictb.log" >&2
  exit 1
fi

# exactly one well-formed line per figure
figures=()
for figure in failures checks unknown_outputs; do
  lines=$(grep -c "^$figure = " "$work/logictb.log" || true)
  line=$(grep -E "^$figure = [0-9]+\$" "$work/logictb.log" || true)
  if [ "$lines" -ne 1 ] || [ -z "$line" ]; then
    echo "logictb.sh: no single $figure line of the form '$figure = N' in $work/logictb.log" >&2
    exit 1
  fi
  figures+=("$line")
done
printf '%s\n' "${figures[@]}"

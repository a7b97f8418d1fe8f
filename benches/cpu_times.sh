#!/usr/bin/env bash
# CPU seconds of each bench at each corner, user plus system of signoff sim and its ngspice runs.
# Runs at most JOBS benches side by side, each in a configuration copy of its own, so that no two
# runs share a folder. The sampled benches spread their samples over the cores as signoff sim does.
set -euo pipefail
JOBS=${JOBS:-$(nproc)}
out=build/cpu_times
rm -rf "$out" && mkdir -p "$out"

points=("mismatch tt" "stop ss_cold")
for bench in osc trim line startup bias noise gain model disabled; do
    for corner in tt ss_cold ff_hot; do points+=("$bench $corner"); done
done
for bench in current offset; do points+=("$bench tt"); done

measure() {
    local bench=$1 corner=$2
    local config="$out/${bench}_${corner}.toml"
    sed 's#^include = .*#include = "signoff/bedro.limits.toml"#' signoff/bedro.toml > "$config"
    /usr/bin/time -f "%U %S" -o "$out/${bench}_${corner}.time" \
        signoff sim "$config" "$bench" --corner "$corner" > "$out/${bench}_${corner}.log" 2>&1 || true
    # time writes a status line first when the bench misses a row
    read -r user system < <(tail -n 1 "$out/${bench}_${corner}.time")
    printf '%s %s %.0f\n' "$bench" "$corner" "$(echo "$user + $system" | bc)"
}
export -f measure
export out

printf '%s\n' "${points[@]}" | xargs -P "$JOBS" -L 1 bash -c 'measure $0 $1' | sort > "$out/table.txt"
cat "$out/table.txt"

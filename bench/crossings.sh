#!/usr/bin/env bash
# Usage: bench/crossings.sh [OUT]
set -euo pipefail
out=${1:-build/crossings}
config=signoff/crossings/crossings.toml
rm -rf "$out"
mkdir -p "$out"

# CASES
# name, bench, corner, extra settings
cases="
ss_cold_high.column_fast  column_fast ss_cold_high
ss_cold_high.column_low   column_low  ss_cold_high
ss_cold_high.snm          snm         ss_cold_high
ss_cold_high.leakage      leakage     ss_cold_high
ff_hot_low.column_fast    column_fast ff_hot_low
ff_hot_low.column_low     column_low  ff_hot_low
ff_hot_low.snm            snm         ff_hot_low
ff_hot_low.leakage        leakage     ff_hot_low
ss_bcs.column_fast        column_fast ss_bcs
ss_bcs.column_low         column_low  ss_bcs
ff_wcs.column_fast        column_fast ff_wcs
ff_wcs.column_low         column_low  ff_wcs
ff_wcs.leakage            leakage     ff_wcs
aon108.ff_hot.column_fast column_fast ff_hot --at vaon=1.08
aon120.ff_hot.column_fast column_fast ff_hot --at vaon=1.2
aon108.tt.column_fast     column_fast tt     --at vdd=1.32 --at vaon=1.08
aon120.tt.column_fast     column_fast tt     --at vdd=1.32 --at vaon=1.2
aon108.ff_hot.leakage     leakage     ff_hot --at vidle=1.32 --at vaon=1.08 --at fastpin=1.08
aon120.ff_hot.leakage     leakage     ff_hot --at vidle=1.32 --at vaon=1.2 --at fastpin=1.2
aon108.tt.leakage         leakage     tt     --at vidle=1.32 --at vaon=1.08 --at fastpin=1.08
aon120.tt.leakage         leakage     tt     --at vidle=1.32 --at vaon=1.2 --at fastpin=1.2
"

# RUNS
# One signoff sim per case, eight at a time, each in a folder of its own.
run_case() {
    local name=$1 bench=$2 corner=$3
    shift 3
    signoff sim "$config" "$bench" --corner "$corner" "$@" --out "$out/$name" > "$out/$name.log" 2>&1 \
        || echo "run failed: $name" >> "$out/failures.txt"
}
while read -r name bench corner extra; do
    [ -n "$name" ] || continue
    while [ "$(jobs -r | wc -l)" -ge 8 ]; do wait -n; done
    run_case "$name" "$bench" "$corner" $extra &
done <<< "$cases"
wait

# SUMMARY
for log in "$out"/*.log; do
    echo "== $(basename "$log" .log)"
    grep '^row ' "$log" || echo "no row printed"
done > "$out/summary.txt"
cat "$out/summary.txt"
if [ -s "$out/failures.txt" ]; then cat "$out/failures.txt"; exit 1; fi

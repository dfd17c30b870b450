#!/usr/bin/env bash
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic-bench}"
mkdir -p "$out" || exit 1
out="$(cd "$out" && pwd)"

fail() {
    echo "run_logic: $*" >&2
    exit 1
}

# CORNER FILES
# Parameter files given as arguments, or every file in model/params.

if (( $# > 0 )); then
    params=("$@")
else
    shopt -s nullglob
    params=("$root"/model/params/*.txt)
    shopt -u nullglob
fi
(( ${#params[@]} > 0 )) || fail "no parameter files in $root/model/params"

# RUNS

failures=0
unknown=0
for file in "${params[@]}"; do
    [[ -f "$file" ]] || fail "no parameter file $file"
    file="$(cd "$(dirname "$file")" && pwd)/$(basename "$file")"
    corner="$(basename "$file" .txt)"
    [[ "$corner" =~ ^[A-Za-z0-9_.-]+$ ]] || fail "corner name '$corner' from $file is not a plain word"
    build="$out/$corner.vvp"
    log="$out/$corner.log"
    rm -f "$build" "$log"

    iverilog -g2012 -Wall -P"cb_logic_tb.PARAMS=\"$file\"" -o "$build" \
        "$root/rtl/cb_seq.sv" "$root/model/cb_macro_model.sv" "$root/bench/logic/cb_logic_tb.sv" \
        > "$out/$corner.compile.log" 2>&1 \
        || fail "compiling for $corner failed, see $out/$corner.compile.log"

    vvp -n "$build" "+corner=$corner" > "$log" 2>&1 \
        || fail "simulation at $corner failed, see $log"

    # Both summary lines must be there exactly once, or the run did not end.
    checked="$(grep -E "^logic: corner $corner, [0-9]+ checks, [0-9]+ reads, [0-9]+ failures$" "$log")"
    sampled="$(grep -E "^logic: corner $corner, [0-9]+ output samples, [0-9]+ unknown$" "$log")"
    [[ -n "$checked" && "$checked" != *$'\n'* ]] || fail "no check summary from the run at $corner, see $log"
    [[ -n "$sampled" && "$sampled" != *$'\n'* ]] || fail "no output summary from the run at $corner, see $log"

    read -r checks reads corner_failures <<< "$(sed -E 's/.*, ([0-9]+) checks, ([0-9]+) reads, ([0-9]+) failures$/\1 \2 \3/' <<< "$checked")"
    read -r samples corner_unknown <<< "$(sed -E 's/.*, ([0-9]+) output samples, ([0-9]+) unknown$/\1 \2/' <<< "$sampled")"
    (( checks > 0 && reads > 0 && samples > 0 )) || fail "the run at $corner checked nothing, see $log"

    echo "run_logic: $corner, $checks checks, $reads reads, $corner_failures failures, $samples output samples, $corner_unknown unknown" >&2
    if (( corner_failures > 0 || corner_unknown > 0 )); then
        grep -m 10 -E " (FAIL|UNKNOWN) " "$log" >&2
    fi
    failures=$(( failures + corner_failures ))
    unknown=$(( unknown + corner_unknown ))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"

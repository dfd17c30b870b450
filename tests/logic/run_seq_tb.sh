#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
build="${1:-$root/build/logic}"
mkdir -p "$build"

iverilog -g2012 -Wall -o "$build/cb_seq_tb.vvp" \
    "$root/rtl/cb_seq.sv" "$root/tests/logic/cb_seq_tb.sv"

log="$build/cb_seq_tb.log"
vvp -n "$build/cb_seq_tb.vvp" | tee "$log"

summary="$(tail -n 1 "$log")"
if [[ ! "$summary" =~ ^seq:\ ([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
    echo "run_seq_tb: no summary line from the bench" >&2
    exit 1
fi
if (( BASH_REMATCH[2] != 0 || BASH_REMATCH[1] == 0 )); then
    exit 1
fi

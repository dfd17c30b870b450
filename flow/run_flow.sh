#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs

: "${FLOW_HOME:?FLOW_HOME is not set}"
case $work/ in
  "$FLOW_HOME"/*) echo "run_flow: $work lies inside FLOW_HOME" >&2; exit 1 ;;
esac
export TMPDIR=/tmp

# FRESH WORK AREA
# Make would otherwise take old results as up to date.
rm -rf "$orfs"
mkdir -p "$orfs"

# TRACKS
# The platform's tracks miss the cell grid, so Metal1 to Metal5 get the
# cells' own pitches.
cat > "$orfs/tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

# FLOW
orfs_make() {
  (cd "$orfs" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    MAKE_TRACKS="$orfs/tracks.tcl" NUM_CORES=2 "$@")
}

start=$SECONDS
if ! orfs_make finish > "$orfs/flow.log" 2>&1; then
  tail -n 40 "$orfs/flow.log" >&2
  echo "run_flow: the flow failed, see $orfs/flow.log" >&2
  exit 1
fi
echo "run_flow: flow done in $((SECONDS - start)) s" >&2

# FIGURES
# figures.tcl writes its file last, so a file is only there when every
# figure was read.
figures=$orfs/reports/ihp-sg13g2/cb_seq/base/figures.txt
rm -f "$figures"
if ! orfs_make run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=7_figures \
    > "$orfs/figures.log" 2>&1 || [[ ! -s $figures ]]; then
  tail -n 40 "$orfs/figures.log" >&2
  echo "run_flow: no figures from the final design, see $orfs/figures.log" >&2
  exit 1
fi

number='-?[0-9]+(\.[0-9]+)?'
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns \
            hold_slack_fast_ns pre_wle_skew_ns violations routed_area_um2 \
            cell_count; do
  count=$(grep -cE "^$name = " "$figures" || true)
  line=$(grep -E "^$name = " "$figures" || true)
  if [[ $count -ne 1 || ! $line =~ ^$name\ =\ $number$ ]]; then
    echo "run_flow: unreadable figure $name in $figures" >&2
    exit 1
  fi
  echo "$line"
done

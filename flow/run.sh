#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, RTL to 6_final and its DRC
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}
out=${1:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
log=$out/flow.log

# Every run starts clean, so make never reuses a stale stage.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$log"

# An outer make's job server would run stages side by side, beyond the three cores.
unset MAKEFLAGS MFLAGS

# Make runs in the output folder, because some steps write into the working directory.
orfs() {
  if ! make -C "$out" --file="$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      FLOW_HOME="$flow_home" WORK_HOME="$out" NUM_CORES=3 "$@" >> "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow/run.sh: make $1 failed, see $log" >&2
    exit 1
  fi
}

# Synthesis to the routed and filled layout
orfs finish

# Each corner in a session of its own
for corner in slow fast; do
  TIMING_CORNER=$corner orfs run RUN_SCRIPT="$root/flow/corner_timing.tcl" \
    RUN_LOG_NAME_STEM="6_timing_$corner"
done

# The flow's own DRC of the final GDS (deck sg13g2_minimal)
orfs drc

echo "flow/run.sh: finished in $out"

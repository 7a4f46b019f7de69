#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"

# start clean, so that a changed config never meets old results
for folder in logs objects reports results; do
  rm -rf "$work/$folder/ihp-sg13g2/clk_ready"
done
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  check-yosys check-openroad synth floorplan place cts route

#!/usr/bin/env bash
# pll_ctrl through OpenROAD-flow-scripts
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# Run in the work folder, because the final report writes a scratch file in the
# current folder.
work="$root/build/flow"
mkdir -p "$work"
cd "$work"

# Start from a clean work folder unless asked to resume
if [ "${1:-}" != "--resume" ]; then
  rm -rf logs objects reports results
fi

echo "flow: pll_ctrl on ihp-sg13g2 in build/flow"
make --file="$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
echo "flow: done"

#!/usr/bin/env bash
# pll_ctrl through the kit's stock OpenROAD flow to a routed and filled layout
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
work=${1:-$root/build/flow}
mkdir -p "$work"

# yosys-abc hangs with a long TMPDIR; one thread by default, since CI runs the
# flow beside eight simulator processes
export TMPDIR=/tmp
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-1}" finish

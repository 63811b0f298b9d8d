#!/bin/sh
# Kradex logic through OpenROAD-flow-scripts
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
mkdir -p "$work"
cd "$work"

# Keep every output under build/flow, the kit's tree stays read-only
echo "flow: ORFS on $root/flow/config.mk in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
echo "flow: make $* finished"

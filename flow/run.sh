#!/bin/sh
# Kradex logic through OpenROAD-flow-scripts
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)

# Work in the bench run's own folder, or in build/flow when run by hand
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work="$SIGNOFF_DIR/flow"
else
  work="$root/build/flow"
fi
mkdir -p "$work"
cd "$work"

# Keep every output under the work folder, the kit's tree stays read-only
echo "flow: ORFS on $root/flow/config.mk in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
echo "flow: make $* finished"

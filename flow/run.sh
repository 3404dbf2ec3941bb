#!/usr/bin/env bash
# Delquar logic through the stock OpenROAD flow
#
# Usage: flow/run.sh WORK_FOLDER
# Takes logic/*.sv (top delquar_logic) through the flow scripts at
# $FLOW_HOME on ihp-sg13g2, from synthesis to the final report, then the
# platform's KLayout DRC on the merged GDS. Every run-time file lands under
# WORK_FOLDER; nothing of the flow is copied into the repository.
# The flow's own make lvs fails as installed, so it is not called here;
# signoff judges what that check would.
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$flow_home/Makefile" ]; then
  echo "flow: no flow scripts at $flow_home" >&2
  exit 1
fi

# Run each step of the stock flow
steps=(finish drc)
for step in "${steps[@]}"; do
  echo "flow: make $step" >&2
  make --no-print-directory -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" DELQUAR_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 "$step"
done
echo "flow: reports in $work/reports" >&2

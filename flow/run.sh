#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow on sky130hd; prints violations, slack and derate
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export TMPDIR=/tmp

# A fresh run every time, so no report of an earlier run is read
work=$folder/orfs
rm -rf "$work"
mkdir -p "$work"

# The flow runs from the run folder, because OpenROAD drops scratch files in its working folder
start=$SECONDS
(cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish drc) > "$folder/flow.log" 2>&1 || {
    tail -30 "$folder/flow.log"
    echo "flow failed, log in $folder/flow.log" >&2
    exit 1
}
echo "flow wall time: $((SECONDS - start)) s"

python3 "$root/flow/reports.py" \
    "$work/reports/sky130hd/sequencer/base" "$work/results/sky130hd/sequencer/base"

#!/usr/bin/env bash
# Stock ORFS flow for the mode controller on sky130hd, then its violations and slack
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
# signoff gives each run its own folder
work=${SIGNOFF_DIR:-$root/build}/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# Start clean, so that a failed step can never leave an older report to be read.
rm -rf "$work"
mkdir -p "$work"

# The flow's own `make lvs` fails as installed, so it is left out. drc is KLayout's deck on the GDS.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/mode_control/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish drc > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
}

python3 "$root/flow/flow_report.py" "$work"

#!/bin/sh
# ------------------------------------------------------------------------------
# run_flow.sh    fc_cancel through the stock OpenROAD flow
# ------------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
flow_home=${FLOW_HOME:-/opt/orfs/flow}

export TMPDIR=/tmp

# Fresh build
rm -rf "$work"
mkdir -p "$work"

make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/fc_cancel/config.mk" \
    WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}

# Figures of the routed design
exec python3 "$root/tools/flow_figures.py" --work "$work"

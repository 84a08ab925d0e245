#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow/run.sh  the logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

# every run starts clean, so no stage is taken from an older configuration
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NATIQ_ROOT="$root" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow/run.sh: the stock flow failed; see $work/flow.log" >&2
    exit 1
fi

echo "flow/run.sh: finished in $work"
times

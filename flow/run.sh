#!/usr/bin/env bash
# tdac_ctrl through the stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform
# sky130hd): synthesis to GDS with the slow and fast corners (flow/config.mk) under the 5% derate
# of flow/constraint.sdc, then the figures of the rows flow_*, from the flow's own reports:
#   flow.setup_slack_ns, flow.hold_slack_ns  worst over both corners, routed, RCX parasitics
#   flow.route_violations                    the detailed router's violations left
# Work under build/flow/ (the flow's logs, reports, results); 2 threads.
# The flow's own `make lvs` fails as installed and is not run here: the logic's LVS is not a row.
# A failed step, a missing report or an unparsed figure exits non-zero (tools/flow_figures.py).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
mkdir -p "$work"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# a fresh run each time: stale reports must not stand in for this one's
rm -rf "$work"/{logs,objects,reports,results}
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the flow failed (build/flow/flow.log)" >&2
    exit 1
}
echo "flow: $(( $(date +%s) - start )) s wall" >&2

python3 "$root/tools/flow_figures.py" "$work"

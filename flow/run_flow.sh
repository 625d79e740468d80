#!/usr/bin/env bash
# Stock ORFS flow on the trim logic, in build/flow; prints the routed result's figures
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
export YERSUB_ROOT="$root"

rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "the flow failed; its log is $work/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - started ))"

run="osc_trim/base"
python3 "$root/scripts/flow_report.py" "$work/logs/ihp-sg13g2/$run/5_2_route.log" "$work/reports/ihp-sg13g2/$run/6_finish.rpt"

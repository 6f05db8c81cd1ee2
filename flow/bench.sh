#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow as a sign-off command bench: prints setup_slack_ns, hold_slack_ns and violations.
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$(realpath -m "${1:-${SIGNOFF_DIR:?no run folder given}}")"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$flow_home/Makefile" ] || { echo "no OpenROAD flow under $flow_home"; exit 1; }

# FLOW
# Each run starts empty, because the flow's make would keep an earlier run's results.
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
started=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
        NUM_CORES="${NUM_CORES:-3}" finish > "$work/orfs/flow.log" 2>&1; then
    tail -n 40 "$work/orfs/flow.log"
    echo "the flow failed, its log is $work/orfs/flow.log"
    exit 1
fi
echo "flow ran in $(( $(date +%s) - started )) s"

# FIGURES
# Slack comes from the final report's hook, which times the final layout at both corners with
# the flow's own extraction and the SDC as the flow last wrote it. The derate must be in it.
results="$work/orfs/results/sky130hd/seq/base"
reports="$work/orfs/reports/sky130hd/seq/base"
logs="$work/orfs/logs/sky130hd/seq/base"
grep -Eq '^set_timing_derate -early 0\.95(0*)$' "$results/6_final.sdc" \
    && grep -Eq '^set_timing_derate -late 1\.05(0*)$' "$results/6_final.sdc" \
    || { echo "the final SDC lacks the 5 % derate"; exit 1; }
python3 "$root/tools/flow_report.py" "$reports/6_corner_slack.rpt" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"

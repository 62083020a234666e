#!/bin/sh
# Trim-search flow bench

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow

# place and route from scratch, timing the run
started=$(date +%s)
FLOW_WORK="$work" sh "$root/flow/run.sh" || exit 1
echo "flow: $(( $(date +%s) - started )) s of wall time; CPU time (user, system) of this script, then of the flow:"
times

# read the routed design's reports
python3 "$root/benches/flow_report.py" "$work" \
    --newer-than "$root/rtl/trim_search.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc"

#!/bin/sh
# Trim-search flow bench

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow

# place and route from scratch, timing the run
started=$(date +%s)
# run it on half the cores, because signoff starts it after the channel benches, beside the model runs
FLOW_WORK="$work" FLOW_CORES=$(( $(nproc) / 2 > 1 ? $(nproc) / 2 : 1 )) sh "$root/flow/run.sh" || exit 1
echo "flow: $(( $(date +%s) - started )) s of wall time; CPU time (user, system) of this script, then of the flow:"
times

# read the routed design's reports
python3 "$root/benches/flow_report.py" "$work" \
    --newer-than "$root/rtl/trim_search.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc"

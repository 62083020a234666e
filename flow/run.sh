#!/bin/sh
# Trim-search place and route

set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}

# start from an empty work folder, so no report outlives its run
if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not point at ORFS" >&2
    exit 1
fi
rm -rf "$work"
mkdir -p "$work"

# run the stock flow up to the final report, which skips only the GDS merge
echo "flow: ORFS sky130hd, trim_search, into $work on $cores cores"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    "$work/logs/sky130hd/trim_search/base/6_report.log" > "$work/make.log" 2>&1 || {
    tail -n 40 "$work/make.log" >&2
    echo "flow: make failed, log in $work/make.log" >&2
    exit 1
}
echo "flow: done, reports in $work/reports/sky130hd/trim_search/base"

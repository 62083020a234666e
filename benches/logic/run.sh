#!/bin/sh
# Trim-search logic benches

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1

# compile both benches with the controller
for bench in trim_search_tb reset_tb; do
    echo "logic: compiling $bench"
    iverilog -g2012 -Wall -o "$work/$bench.vvp" "$root/rtl/trim_search.sv" \
        "$root/benches/logic/$bench.sv" || { echo "logic: $bench does not compile" >&2; exit 1; }
done

# run each and keep its result line
status=0
for pair in trim_search_tb:logic.failures reset_tb:logic.unknown_outputs; do
    bench=${pair%%:*}
    figure=${pair#*:}
    echo "logic: running $bench"
    vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1
    grep -v "^logic\." "$work/$bench.log"
    result=$(grep -E "^$figure = [0-9]+$" "$work/$bench.log" | tail -n 1)
    if [ -z "$result" ]; then
        echo "logic: $bench printed no $figure line" >&2
        status=1
    else
        # signoff reads the figure under the bench's own name
        echo "${result#logic.}"
    fi
done
exit $status

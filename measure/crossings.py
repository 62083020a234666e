#!/usr/bin/env python3
# Crossing runs and their record
import argparse
import datetime
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from measure.dispersion import value_records
from measure.enc import MeasureError

CONFIG = "crossings/crossings.toml"


def read_config(path):
    """Bench names, corner names and rows of the crossing configuration."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    try:
        benches = [bench["name"] for bench in config["bench"]]
        corners = [corner["name"] for corner in config["corner"]]
        rows = config["spec"]
    except KeyError as missing:
        raise MeasureError(f"{path}: no {missing} section") from None
    return benches, corners, rows


def read_values(path):
    """Each row's value at each corner, from signoff's values.csv."""
    values = {}
    for number, record in value_records(path):
        try:
            values[(record["row"], record["where"])] = float(record["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}:{number}: unreadable value {record.get('value')!r}") from None
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low} to {high}"
    if low is not None:
        return f"at least {low}"
    if high is not None:
        return f"at most {high}"
    return "no limit"


def holds(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def table(rows, corners, values):
    """Markdown table of every row at every corner, with a list of the misses."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    misses = []
    for row in rows:
        cells = []
        for corner in corners:
            value = values.get((row["name"], corner))
            if value is None:
                cells.append("not run")
                misses.append(f"{row['name']} at {corner}: no figure")
                continue
            mark = ""
            if not holds(row, value):
                mark = " (missed)"
                misses.append(f"{row['name']} at {corner}: {value:.4g} {row.get('unit', '')}".rstrip())
            cells.append(f"{value:.4g}{mark}")
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append(f"| {row['about']}{unit} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return lines, misses


def run_bench(bench, out):
    print(f"crossings: running {bench}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--out", out],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(os.path.dirname(out), f"{bench}.log"), "w") as handle:
        handle.write(result.stdout)
    print(f"crossings: {bench} finished with status {result.returncode}", flush=True)
    return result.returncode


def commit():
    """The commit that was run, and whether the files that make the figures differed from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "layout", "crossings",
                                  "signoff", "measure"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    if changed.strip():
        return f"commit {head} with uncommitted changes to {len(changed.splitlines())} files that make the figures"
    return f"commit {head}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--no-run", action="store_true", help="record the runs already in the build folder")
    arguments = parser.parse_args()
    try:
        benches, corners, rows = read_config(CONFIG)
        os.makedirs(arguments.build, exist_ok=True)
        outs = {bench: os.path.join(arguments.build, bench) for bench in benches}
        if not arguments.no_run:
            with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                list(pool.map(lambda bench: run_bench(bench, outs[bench]), benches))
        values = {}
        for bench in benches:
            values.update(read_values(os.path.join(outs[bench], "spec", "values.csv")))
        lines, misses = table(rows, corners, values)
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    # signoff sim also exits non-zero when a row is missed, so only a figure that is missing counts as a failed run
    failed = sorted({miss.split(" at ")[0] for miss in misses if miss.endswith("no figure")})
    day = datetime.date.today().isoformat()
    with open(arguments.out, "w") as handle:
        handle.write("# Crossing runs\n\n")
        handle.write("This file is written by `make crossings` (`measure/crossings.py`), which runs every bench of "
                     f"`{CONFIG}` once at each of its corners with `signoff sim`. ")
        handle.write("The corners cross the specification's ranges beyond the four locked corners. The preamp, the "
                     "discriminator and the trim DAC are simulated from their extracted layouts, the other blocks "
                     "from their schematics with the estimated wire loads between blocks.\n\n")
        handle.write(f"Made on {day} from {commit()}.\n\n")
        handle.write("\n".join(lines) + "\n\n")
        if misses:
            handle.write("Figures outside a limit or missing:\n\n" + "".join(f"- {miss}\n" for miss in misses))
        else:
            handle.write("Every figure is inside its limit.\n")
        if failed:
            handle.write("\nRows with a corner that gave no figure: " + ", ".join(failed) + ". Their runs are in "
                         f"`{arguments.build}`.\n")
    print(f"crossings: wrote {arguments.out}, {len(misses)} figures outside a limit or missing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

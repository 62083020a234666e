#!/usr/bin/env python3
# Threshold against sensor leakage
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

from measure.dispersion import record_value, value_records
from measure.enc import MeasureError

CONFIG = "records/leakage.toml"
BENCH = "leakage"
LEAKAGES = (0, 25, 50, 100)
TUNED = 100
DOUBLING_C = (7.0, 8.0)
EXTRACTED = re.compile(r"^\*\s+(\w+), extracted by ")
SOURCES = ("cells", "benches", "layout", "records", "measure", "signoff")


def progress(message):
    print(f"leakage record: {message}", flush=True)


def read_corners(path):
    """Corner names of the record's configuration, in its order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise MeasureError(f"{path}: no corners")
    return corners


def read_values(path, corners):
    """Baseline (mV) and threshold (e-) at each leakage (pA) of each corner, from signoff's values.csv."""
    wanted = {f"{kind}_{leakage}pa": (kind, leakage) for kind in ("baseline", "threshold") for leakage in LEAKAGES}
    found = {}
    for number, record in value_records(path):
        key = wanted.get(record["row"])
        if key is None:
            continue
        value = record_value(path, number, record)
        found[(record["where"], *key)] = value
    values = {}
    for corner in corners:
        values[corner] = {}
        for leakage in LEAKAGES:
            pair = []
            for kind in ("baseline", "threshold"):
                if (corner, kind, leakage) not in found:
                    raise MeasureError(f"{path}: no {kind} at {leakage} pA for corner {corner}")
                pair.append(found[(corner, kind, leakage)])
            values[corner][leakage] = tuple(pair)
    return values


def extracted_cells(run, corners):
    """Cells that the run simulated from extracted layouts, the same at every corner."""
    cells = None
    for corner in corners:
        path = os.path.join(run, "spec", BENCH, corner, "cells.spice")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        with open(path) as handle:
            names = [match[1] for match in map(EXTRACTED.match, handle) if match]
        if cells is not None and names != cells:
            raise MeasureError(f"{path}: extracted cells {names} differ from {cells} at another corner")
        cells = names
    return cells


def shifts(values):
    """Threshold minus the threshold at the tuning leakage, for each corner and leakage."""
    return {corner: {leakage: threshold - points[TUNED][1] for leakage, (_, threshold) in points.items()}
            for corner, points in values.items()}


def largest_shift(values):
    """Corner, leakage and value of the shift from the tuned threshold with the largest magnitude."""
    worst = None
    for corner, points in shifts(values).items():
        for leakage, shift in points.items():
            if worst is None or abs(shift) > abs(worst[2]):
                worst = (corner, leakage, shift)
    return worst


def slopes(values, low=50, high=TUNED):
    """Threshold change per pA of leakage between two leakages, for each corner."""
    return {corner: (points[high][1] - points[low][1]) / (high - low) for corner, points in values.items()}


def per_degree(values):
    """Least and greatest threshold change (e-) per C at the tuning leakage, for a leakage that doubles
    every DOUBLING_C degrees."""
    steepness = [abs(slope) for slope in slopes(values).values()]
    growth = [TUNED * math.log(2) / degrees for degrees in DOUBLING_C]
    return min(steepness) * min(growth), max(steepness) * max(growth)


def signed(value):
    text = f"{value:+.0f}"
    return "0" if text in ("+0", "-0") else text


def table(values):
    lines = ["| Corner | Leakage (pA) | Baseline of out (mV) | Threshold (e-) | Shift from 100 pA (e-) |",
             "|---|---|---|---|---|"]
    for corner, points in shifts(values).items():
        for leakage, shift in points.items():
            baseline, threshold = values[corner][leakage]
            lines.append(f"| {corner} | {leakage} | {baseline:.2f} | {threshold:.0f} | {signed(shift)} |")
    return lines


def plot(values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner, points in values.items():
        axes.plot(list(points), [threshold for _, threshold in points.values()], marker="o", label=corner)
    axes.set_xlabel("sensor leakage (pA)")
    axes.set_ylabel("threshold at mid code (e-)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def commit():
    """The commit that was run, and whether the files that make the figures differed from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], capture_output=True, text=True,
                                 check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    if changed.strip():
        return f"commit {head} with uncommitted changes to {len(changed.splitlines())} files that make the figures"
    return f"commit {head}"


def netlist_text(cells):
    """The sentence that names the blocks simulated from their layouts."""
    if not cells:
        return "Every block is simulated from its schematic."
    names = cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]
    return (f"The {names} {'is' if len(cells) == 1 else 'are'} simulated from extracted layouts, the other blocks "
            "from their schematics with the estimated wire loads between blocks.")


def document(values, cells, source, day, plot_link):
    corner, leakage, shift = largest_shift(values)
    per_pa = slopes(values)
    least, greatest = per_degree(values)
    lines = [
        "# Threshold against sensor leakage",
        "",
        "The discriminator compares the preamplifier's output with the global threshold directly, so the "
        "threshold in electrons moves with the baseline that the Krummenacher loop sets against the sensor's "
        "leakage. The global threshold is tuned with 100 pA of leakage on the mismatch-free channel at mid code, "
        "as in every channel bench. The record below keeps that tune, sets the leakage to each value in turn and "
        "bisects the sensor charge that fires within the 1 us decision window to 3.1 e-. A leakage that differs "
        "from pixel to pixel, or one that changes with temperature after the trim, moves each trimmed threshold "
        "by the shift in the last column.",
        "",
        f"Made on {day} by `make leakage-record` (`signoff sim {CONFIG} {BENCH} -j 1`, then `measure/leakage.py`) "
        f"from {source}, on the nominal channel at mid code (code 16). {netlist_text(cells)}",
        "",
        *table(values),
        "",
        f"The largest shift is {shift:+.0f} e- at {leakage} pA ({corner}). Between 50 and 100 pA the threshold "
        f"changes by {min(per_pa.values()):+.2f} to {max(per_pa.values()):+.2f} e- per pA of leakage over the "
        f"corners. A sensor leakage that doubles every {DOUBLING_C[0]:g} to {DOUBLING_C[1]:g} C grows by "
        f"{TUNED * math.log(2) / DOUBLING_C[1]:.1f} to {TUNED * math.log(2) / DOUBLING_C[0]:.1f} pA per C where it "
        f"reaches {TUNED} pA, so there each degree between trim and operation moves the threshold by {least:.0f} to "
        f"{greatest:.0f} e-.",
        "",
        f"![Threshold at mid code against sensor leakage at each corner]({plot_link})",
        "",
        "You rerun the record after a change to the channel with `make leakage-record`.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff sim's folder of the leakage run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--doc", default="doc/leakage.md")
    parser.add_argument("--plot", default="doc/plots/leakage.png")
    arguments = parser.parse_args()
    try:
        corners = read_corners(arguments.config)
        progress(f"reading {arguments.run} at {', '.join(corners)}")
        values = read_values(os.path.join(arguments.run, "spec", "values.csv"), corners)
        cells = extracted_cells(arguments.run, corners)
    except MeasureError as error:
        print(f"leakage record: {error}", file=sys.stderr)
        return 1

    # write the plot and the page
    plot(values, arguments.plot)
    progress(f"wrote {arguments.plot}")
    link = os.path.relpath(arguments.plot, os.path.dirname(arguments.doc) or ".")
    text = document(values, cells, commit(), datetime.date.today().isoformat(), link)
    with open(arguments.doc, "w") as handle:
        handle.write(text)
    progress(f"wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Trim DAC steps record
import argparse
import datetime
import os
import re
import sys

from measure.dispersion import finite_number
from measure.enc import MeasureError
from measure.leakage import commit

CONFIG = "records/dac_steps.toml"
BENCH = "steps"
CODES = range(1, 32)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
EXTRACTED = re.compile(r"^\*\s+trimdac, extracted by ")


def progress(message):
    print(f"dac steps record: {message}", flush=True)


def read_figures(path):
    """Every figure that the steps bench printed as name = number."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE.match(line)
            if not match:
                continue
            figures[match[1]] = finite_number(match[2], f"{path}:{number}")
    return figures


def read_steps(path):
    """Code, step in LSB and step in nA for codes 1 to 31, and the unit current in nA."""
    figures = read_figures(path)
    steps = []
    for code in CODES:
        for name in (f"step_lsb_{code}", f"step_na_{code}"):
            if name not in figures:
                raise MeasureError(f"{path}: no {name}")
        steps.append((code, figures[f"step_lsb_{code}"], figures[f"step_na_{code}"]))
    if "unit_na" not in figures:
        raise MeasureError(f"{path}: no unit_na")
    return steps, figures["unit_na"]


def extracted(path):
    """Whether the run simulated the trim DAC from its extracted layout."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        return any(EXTRACTED.match(line) for line in handle)


def extremes(steps):
    """The smallest and the largest step, each as (code, LSB); the first code wins a tie."""
    smallest = min(steps, key=lambda step: step[1])
    largest = max(steps, key=lambda step: step[1])
    return smallest[:2], largest[:2]


def switched(code):
    """The bits that change from the code below to this one, highest first."""
    return ", ".join(str(bit) for bit in range(4, -1, -1) if (code ^ (code - 1)) >> bit & 1)


def verdict(steps):
    """The sentence that says whether any step is negative or at least double."""
    negative = [code for code, lsb, _ in steps if lsb <= 0]
    double = [code for code, lsb, _ in steps if lsb >= 2]
    if not negative and not double:
        return "so no step is negative or double."
    parts = []
    if negative:
        parts.append(f"the step to code {', '.join(map(str, negative))} is not positive")
    if double:
        parts.append(f"the step to code {', '.join(map(str, double))} is at least double")
    return "and " + " and ".join(parts) + "."


def table(steps):
    lines = ["| Code | Bits that change | Step (LSB) | Step (nA) |", "|---|---|---|---|"]
    for code, lsb, current in steps:
        lines.append(f"| {code} | {switched(code)} | {lsb:.4f} | {current:.3f} |")
    return lines


def document(steps, unit, corner, sample, from_layout, source, day):
    (low_code, low), (high_code, high) = extremes(steps)
    netlist = "its extracted layout" if from_layout else "its schematic"
    lines = [
        "# Trim DAC steps",
        "",
        "The trim DAC steers 31 equal unit currents between trim_p and trim_n. Each code step moves one unit's "
        "worth from trim_p to trim_n, and at the major step from code 15 to code 16 the 16 units of bit 4 replace "
        "the 15 of the lower bits, so the units' mismatch shows most there. The search needs only that every step "
        "is positive and none is near two LSB. A step below is the change of the differential current (trim_n minus "
        "trim_p) from the code below, in LSB of the end-point line, whose LSB is twice the unit current.",
        "",
        f"Made on {day} by `make dac-steps` (`signoff sim {CONFIG} {BENCH} --corner {corner} --samples 2`, then "
        f"`measure/dac_steps.py`) from {source}. The table is mismatch sample {sample} of signoff's fixed-seed "
        f"draw at {corner}, with the trim DAC simulated from {netlist}.",
        "",
        *table(steps),
        "",
        f"The smallest step is {low:.4f} LSB (to code {low_code}) and the largest {high:.4f} LSB (to code "
        f"{high_code}), {verdict(steps)} The unit current of this sample is {unit:.2f} nA.",
        "",
        "You rerun the record after a change to the trim DAC with `make dac-steps`.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the trim DAC steps record")
    parser.add_argument("run", help="signoff sim's folder of the steps run")
    parser.add_argument("--corner", default="fs_hot")
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--doc", default="doc/dac_steps.md")
    arguments = parser.parse_args()
    folder = os.path.join(arguments.run, "spec", BENCH, f"{arguments.corner}_sample_{arguments.sample}")
    try:
        progress(f"reading {folder}")
        steps, unit = read_steps(os.path.join(folder, "run.log"))
        from_layout = extracted(os.path.join(folder, "cells.spice"))
    except MeasureError as error:
        print(f"dac steps record: {error}", file=sys.stderr)
        return 1

    # write the page
    text = document(steps, unit, arguments.corner, arguments.sample, from_layout, commit(),
                    datetime.date.today().isoformat())
    with open(arguments.doc, "w") as handle:
        handle.write(text)
    progress(f"wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

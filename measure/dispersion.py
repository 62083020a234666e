#!/usr/bin/env python3
# Threshold dispersion report
import argparse
import csv
import math
import os
import re
import sys

from measure.enc import MeasureError

ROWS = {
    "trim_threshold_before": "before",
    "trim_threshold_after": "after",
    "trim_code": "code",
}
SAMPLE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+) sample (?P<sample>\d+)$")
CODE_RAILS = (0, 31)


def value_records(path):
    """Line numbers and records of signoff's values.csv, after its header is checked."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: header lacks row, where and value")
        yield from enumerate(reader, 2)


def finite_number(text, where):
    """A text as a finite number, or an error that names where it stood."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: not finite: {text!r}")
    return value


def record_value(path, number, record):
    """A record's value as a finite number."""
    return finite_number(record["value"], f"{path}:{number}")


def read_samples(path):
    """Per-corner samples of thresholds before and after trim, and of codes, from signoff's values.csv."""
    data = {}
    for number, record in value_records(path):
        kind = ROWS.get(record["row"])
        if kind is None:
            continue
        match = SAMPLE.match(record["where"] or "")
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable place {record['where']!r}")
        value = record_value(path, number, record)
        corner = data.setdefault(match["corner"], {name: {} for name in ROWS.values()})
        corner[kind][int(match["sample"])] = value
    if not data:
        raise MeasureError(f"{path}: no rows of {', '.join(ROWS)}")
    for corner, kinds in data.items():
        for kind, samples in kinds.items():
            if len(samples) < 2:
                raise MeasureError(f"{path}: corner {corner} has {len(samples)} samples of {kind}")
    return data


def sigma(values):
    values = list(values)
    if len(values) < 2:
        raise MeasureError("sigma needs two or more values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summarize(data):
    rows = []
    for corner in sorted(data):
        kinds = data[corner]
        codes = list(kinds["code"].values())
        rows.append({
            "corner": corner,
            "samples": len(kinds["after"]),
            "before_mean": sum(kinds["before"].values()) / len(kinds["before"]),
            "before_sigma": sigma(kinds["before"].values()),
            "after_mean": sum(kinds["after"].values()) / len(kinds["after"]),
            "after_sigma": sigma(kinds["after"].values()),
            "code_min": min(codes),
            "code_max": max(codes),
            "codes_at_rail": sum(1 for code in codes if round(code) in CODE_RAILS),
        })
    return rows


def worst(rows, key="after_sigma"):
    """The row with the largest value of key."""
    if not rows:
        raise MeasureError("no corners to compare")
    return max(rows, key=lambda row: row[key])


def table(rows):
    lines = [
        "| Corner | Samples | Mean before (e-) | Sigma before (e-) | Mean after (e-) | Sigma after (e-) | Codes | At a rail |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['corner']} | {row['samples']} | {row['before_mean']:.0f} | {row['before_sigma']:.1f} "
            f"| {row['after_mean']:.0f} | {row['after_sigma']:.1f} | {row['code_min']:.0f} to {row['code_max']:.0f} "
            f"| {row['codes_at_rail']} |"
        )
    return "\n".join(lines) + "\n"


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted(data)
    figure, axes = plt.subplots(len(corners), 2, figsize=(8, 2.4 * len(corners)), squeeze=False)
    for line, corner in zip(axes, corners):
        kinds = data[corner]
        line[0].hist(list(kinds["before"].values()), bins=15, alpha=0.6, label="mid code")
        line[0].hist(list(kinds["after"].values()), bins=15, alpha=0.6, label="trimmed")
        line[0].set_xlabel("threshold (e-)")
        line[0].set_title(f"{corner}: thresholds")
        line[0].legend(fontsize=7)
        line[1].hist(list(kinds["code"].values()), bins=range(0, 33))
        line[1].set_xlabel("trim code")
        line[1].set_title(f"{corner}: codes")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Threshold dispersion report from signoff's values.csv")
    parser.add_argument("values", nargs="?", default="build/signoff/duitra/spec/values.csv")
    parser.add_argument("--out", default="build/report")
    parser.add_argument("--no-plot", action="store_true")
    arguments = parser.parse_args(argv[1:])
    try:
        data = read_samples(arguments.values)
    except MeasureError as error:
        print(f"dispersion: {error}", file=sys.stderr)
        return 1
    rows = summarize(data)
    os.makedirs(arguments.out, exist_ok=True)
    text = table(rows)
    with open(os.path.join(arguments.out, "dispersion.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    worst_row = worst(rows)
    print(f"worst trimmed sigma: {worst_row['after_sigma']:.1f} e- at {worst_row['corner']}")
    if not arguments.no_plot:
        plot(data, os.path.join(arguments.out, "dispersion.png"))
        print(f"wrote {os.path.join(arguments.out, 'dispersion.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

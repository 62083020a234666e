#!/usr/bin/env python3
# README results table
import argparse
import datetime
import os
import re
import subprocess
import sys

from measure.enc import MeasureError

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


def read_table(path):
    """The Markdown table that signoff leaves in spec/table.md, as its lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 3 or not re.match(r"^\|[-| ]+\|$", lines[1]):
        raise MeasureError(f"{path}: no Markdown table found")
    return lines


NETLISTS = ("The preamp, the discriminator and the trim DAC are simulated from their extracted layouts, the bias, "
            "injection and hit latch from their schematics, with estimated wire loads between blocks. signoff's "
            "status column names such a mix the schematic.")


def block(lines, run):
    return "\n".join([BEGIN, "", f"Made by {run}. {NETLISTS}", "",
                      *lines, "", END])


def replace(readme, text):
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise MeasureError("README needs exactly one results begin and end marker")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    return head + text + tail


def main(argv):
    parser = argparse.ArgumentParser(description="Copy signoff's table of results into README.md")
    parser.add_argument("table", nargs="?", default="build/signoff/duitra/spec/table.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", help="words naming the run that made the table")
    arguments = parser.parse_args(argv[1:])
    run = arguments.run
    if not run:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        run = f"`signoff run signoff/duitra.toml` on {datetime.date.today().isoformat()} at commit {commit or 'unknown'}"
    try:
        lines = read_table(arguments.table)
        with open(arguments.readme) as handle:
            readme = handle.read()
        updated = replace(readme, block(lines, run))
    except MeasureError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    with open(arguments.readme, "w") as handle:
        handle.write(updated)
    print(f"results: {len(lines) - 2} rows written to {arguments.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# Noise contributions by device
import math
import os
import re
import sys

from measure.enc import MeasureError, read_gain

SHORT = re.compile(r"^m\.xchannel\.|\.msky130_fd_pr__\w+$")


def read_ascii_raw(path):
    """Names and first-point values of an ngspice ASCII raw file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: unreadable variable line {line!r}")
        name = fields[1]
        if name[:2] in ("v(", "i(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    numbers = []
    for line in lines[values_at:values_at + count]:
        fields = line.split()
        try:
            numbers.append(float(fields[-1]))
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: unreadable value line {line!r}") from None
    if len(numbers) != count:
        raise MeasureError(f"{path}: {count} variables but {len(numbers)} values")
    return dict(zip(names, numbers))


def device_totals(values, prefix="onoise_total."):
    """Integrated output noise of each device; a name whose parent is also listed is one of its generators."""
    names = {name[len(prefix):] for name in values if name.startswith(prefix)}
    totals = {}
    for name in names:
        parts = name.split(".")
        if any(".".join(parts[:cut]) in names for cut in range(1, len(parts))):
            continue
        totals[name] = values[prefix + name]
    if not totals:
        raise MeasureError(f"no {prefix}* entries")
    return totals


def contributions(totals, volts_per_electron):
    """Each device's share of the ENC in electrons, largest first."""
    if volts_per_electron == 0:
        raise MeasureError("charge gain is zero")
    shares = [(SHORT.sub("", name), value / abs(volts_per_electron)) for name, value in totals.items()]
    return sorted(shares, key=lambda share: share[1], reverse=True)


def table_lines(shares, most=12):
    total = math.sqrt(sum(value * value for _, value in shares))
    lines = [f"noise by device: {name} {value:.1f} e-" for name, value in shares[:most]]
    lines.append(f"noise by device: quadrature sum of {len(shares)} devices {total:.1f} e-")
    return lines


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    totals = argv[1] if len(argv) > 1 else os.path.join(folder, "noise_totals.raw")
    gain = argv[2] if len(argv) > 2 else os.path.join(folder, "noise_gain.txt")
    try:
        shares = contributions(device_totals(read_ascii_raw(totals)), read_gain(gain))
    except MeasureError as error:
        print(f"noise table: {error}", file=sys.stderr)
        return 1
    print("\n".join(table_lines(shares)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# Equivalent noise charge
import math
import os
import sys

ELECTRON = 1.602176634e-19


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Return `count` float columns of a whitespace table; header lines must start with a letter."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    columns = [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0][0].isalpha() or fields[0].startswith(("*", "#")):
                continue
            if len(fields) < count:
                raise MeasureError(f"{path}:{number}: expected {count} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields[:count]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()!r}")
            for column, value in zip(columns, values):
                column.append(value)
    if not columns[0]:
        raise MeasureError(f"{path}: no data rows")
    return columns


def integrate_noise(frequency, density, fmax=1e9):
    """RMS voltage of a noise density (V/sqrt(Hz)) from its first point up to fmax, by the trapezoid rule on power."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasureError("spectrum needs at least two points of frequency and density")
    points = sorted(zip(frequency, density))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("spectrum frequencies repeat")
    if points[0][1] < 0 or any(value < 0 for _, value in points):
        raise MeasureError("negative noise density")
    if points[-1][0] < fmax * 0.999:
        raise MeasureError(f"spectrum ends at {points[-1][0]:.3g} Hz, below {fmax:.3g} Hz")
    power = 0.0
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        if f0 >= fmax:
            break
        if f1 > fmax:
            s1 = s0 + (s1 - s0) * (fmax - f0) / (f1 - f0)
            f1 = fmax
        power += 0.5 * (s0 * s0 + s1 * s1) * (f1 - f0)
    return math.sqrt(power)


def enc_electrons(rms_volts, volts_per_electron):
    """ENC is the integrated output noise over the peak response to one electron at the same node."""
    if volts_per_electron == 0 or not math.isfinite(volts_per_electron):
        raise MeasureError("charge gain is zero or not finite")
    return rms_volts / abs(volts_per_electron)


def read_gain(path):
    """Peak response per electron from a file of `name = value` lines holding volts_per_electron."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "volts_per_electron":
                try:
                    return float(value)
                except ValueError:
                    raise MeasureError(f"{path}: volts_per_electron is not a number: {value.strip()!r}") from None
    raise MeasureError(f"{path}: no volts_per_electron line")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    spectrum = argv[1] if len(argv) > 1 else os.path.join(folder, "noise_spectrum.txt")
    gain = argv[2] if len(argv) > 2 else os.path.join(folder, "noise_gain.txt")
    try:
        frequency, density = read_columns(spectrum, 2)
        rms = integrate_noise(frequency, density)
        enc = enc_electrons(rms, read_gain(gain))
    except MeasureError as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1
    print(f"noise_rms_uv = {rms * 1e6:.4g}")
    print(f"enc_e = {enc:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

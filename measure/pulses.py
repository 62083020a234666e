#!/usr/bin/env python3
# Pulse response plot
import argparse
import os
import sys

import numpy as np

from measure.enc import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")
CHARGES = (("2000", "2000 e-"), ("10fc", "10 fC"))


def read_pulse(path):
    """Time in us and out relative to its level before the charge in mV, from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasureError(f"{path}: unreadable numbers") from None
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise MeasureError(f"{path}: fewer than two columns or ten points")
    time, out = data[:, 0], data[:, 1]
    before = time < 1e-6
    if not before.any():
        raise MeasureError(f"{path}: no point before the charge at 1 us")
    return time * 1e6, (out - out[before][-1]) * 1e3


def plot(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, (name, title) in zip(axes, CHARGES):
        for corner in CORNERS:
            time, out = read_pulse(os.path.join(folder, corner, f"pulse_{name}.txt"))
            axis.plot(time, out, label=corner, linewidth=1)
        axis.set_title(f"out after {title} from the sensor")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("out minus baseline (mV)")
        axis.set_xlim(0, 20 if name == "10fc" else 10)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"pulses: wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the pulse bench's run folders, one per corner")
    parser.add_argument("--out", default="build/report/pulse_response.png")
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    try:
        plot(arguments.folder, arguments.out)
    except MeasureError as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

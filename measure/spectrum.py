#!/usr/bin/env python3
# Noise spectrum and device shares
import argparse
import os
import re
import sys

from measure.enc import MeasureError, read_columns

SHARE = re.compile(r"^noise by device: (\S+) ([0-9.eE+-]+) e-$")


def read_shares(path):
    """Device names and their ENC shares in e-, largest first, from the noise bench's post log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    shares = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line.startswith("noise by device:") or "quadrature sum" in line:
                continue
            match = SHARE.match(line)
            if not match:
                raise MeasureError(f"{path}: unreadable share line {line!r}")
            shares.append((match.group(1), float(match.group(2))))
    if not shares:
        raise MeasureError(f"{path}: no device shares")
    return sorted(shares, key=lambda share: -share[1])


def plot(folder, path, count=10):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, density = read_columns(os.path.join(folder, "noise_spectrum.txt"), 2)
    shares = read_shares(os.path.join(folder, "post.log"))[:count]

    # draw the density and the largest shares
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.loglog(frequency, [value * 1e9 for value in density], color="tab:blue")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("density at the first stage (nV/rtHz)")
    left.grid(True, which="both", alpha=0.3)
    names = [name for name, _ in shares][::-1]
    right.barh(names, [value for _, value in shares][::-1], color="tab:orange")
    right.set_xlabel("share of the ENC (e-)")
    right.tick_params(axis="y", labelsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the noise bench's spectrum and device shares")
    parser.add_argument("folder", help="run folder of the noise bench at one corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        print(f"spectrum: reading {arguments.folder}")
        plot(arguments.folder, arguments.out)
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"spectrum: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

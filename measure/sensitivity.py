#!/usr/bin/env python3
# Charge sensitivity
import os
import sys

from measure.enc import MeasureError, read_columns


def sensitivity_mv_per_fc(charges_fc, baselines_v, peaks_v):
    """Slope of peak height (peak minus its own baseline) against charge, through the two extreme charges."""
    if not (len(charges_fc) == len(baselines_v) == len(peaks_v)) or len(charges_fc) < 2:
        raise MeasureError("need at least two points of charge, baseline and peak")
    points = sorted(zip(charges_fc, baselines_v, peaks_v))
    (q_low, base_low, peak_low), (q_high, base_high, peak_high) = points[0], points[-1]
    if q_high == q_low:
        raise MeasureError("the charges are equal")
    height_low = peak_low - base_low
    height_high = peak_high - base_high
    return 1e3 * (height_high - height_low) / (q_high - q_low)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "gain_points.txt")
    try:
        charges, baselines, peaks = read_columns(path, 3)
        slope = sensitivity_mv_per_fc(charges, baselines, peaks)
    except MeasureError as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    print(f"sensitivity_mv_fc = {slope:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

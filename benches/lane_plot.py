#!/usr/bin/env python3
"""Draw the eye at the sampler input from a lane run's lane.dat (doc/lane_eye_tt.png is made by this script)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import lanemeasure  # noqa: E402

UNIT_INTERVAL = 100e-12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="lane.dat of a lane run")
    parser.add_argument("--out", default="doc/lane_eye_tt.png")
    parser.add_argument("--title", default="lane at tt, 25 mVppd, schematic")
    parser.add_argument("--settle-ns", type=float, default=9.0)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        table = lanemeasure.read_table(args.data)
        eye = table.column("o4p") - table.column("o4n")
        clock = table.column("xcml.clkp") - table.column("xcml.clkn")
    except lanemeasure.MeasureError as error:
        sys.exit(f"error: {error}")
    time = table.time
    edges = lanemeasure.crossings(time, clock, 0.0, rising=True)
    edges = edges[edges > args.settle_ns * 1e-9]
    if len(edges) < 2:
        sys.exit("error: the latch clock has fewer than two rising crossings after the settle time")

    # two unit intervals, with a rising clock crossing at the centre
    start = edges[0] - UNIT_INTERVAL
    keep = time >= start
    phase = ((time[keep] - start) % (2 * UNIT_INTERVAL)) * 1e12
    volts = eye[keep] * 1e3
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for piece_phase, piece_volts in zip(np.split(phase, breaks), np.split(volts, breaks)):
        axes.plot(piece_phase, piece_volts, color="tab:blue", linewidth=0.5, alpha=0.4)
    for instant in (0.0, 100.0, 200.0):
        axes.axvline(instant, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 200)
    axes.set_xlabel("time (ps), dashed: latch clock crossings")
    axes.set_ylabel("o4p - o4n (mV)")
    axes.set_title(args.title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

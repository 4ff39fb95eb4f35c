#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import prbs  # noqa: E402

STREAMS = 4
STREAM_BITS = 56
STREAM_RATE = 2.5e9
LEAD_IN = 0.4e-9
# 300 mVppd into the driver latches' bases, 150 mV a side
AMPLITUDE_MVPPD = 300.0
RISE_20_80 = 25e-12
REFERENCE = "dcm"
# the 2.5 GHz clock rises 20 ps ahead of each bit, as the demultiplexers' clock-to-output delay puts it
CLOCK_LEAD = 20e-12
OUTPUT = ROOT / "benches" / "tree_source.inc"


def stream_bits(stream, count=STREAM_BITS):
    """Bits of stream 0 to 3: serial bits 4k + stream of PRBS7 from the fixed seed."""
    if not 0 <= stream < STREAMS:
        raise ValueError(f"stream {stream} is not one of 0 to {STREAMS - 1}")
    serial = prbs.prbs7(STREAMS * count)
    return serial[stream::STREAMS]


def bit_starts(count=STREAM_BITS):
    """Source time of the start of each stream bit, at the centre of its edge."""
    return prbs.bit_starts(count, STREAM_RATE, LEAD_IN)


def corners(bits, bit_rate, lead_in):
    """PWL corners of one side, holding the first bit's level from the start.

    A source at zero differential before its first bit would leave every converter balanced at
    the operating point, which does not converge.
    """
    times, volts = prbs.nrz_corners(bits, AMPLITUDE_MVPPD, bit_rate, RISE_20_80, lead_in)
    volts[0] = volts[1] = volts[2]
    return times, volts


def include_text(count=STREAM_BITS):
    lines = [
        "* written by benches/tree_source.py with tools/prbs.py; do not edit",
        f"* 2.5 GHz clock rising at {(LEAD_IN - CLOCK_LEAD) * 1e9:g} ns + k x 400 ps, and four 2.5 Gb/s PRBS7 streams,",
        f"* stream n holding serial bits 4k+n, bit k starting at {LEAD_IN * 1e9:g} ns + k x 400 ps, 150 mV a side",
    ]
    clock = [1, 0] * count
    times, volts = corners(clock, 2 * STREAM_RATE, LEAD_IN - CLOCK_LEAD)
    lines.append(f"vsckp sckp {REFERENCE} {prbs.pwl_text(times, volts)}")
    lines.append(f"vsckn sckn {REFERENCE} {prbs.pwl_text(times, volts, scale=-1.0)}")
    for stream in range(STREAMS):
        times, volts = corners(stream_bits(stream, count), STREAM_RATE, LEAD_IN)
        lines.append(f"vs{stream}p s{stream}p {REFERENCE} {prbs.pwl_text(times, volts)}")
        lines.append(f"vs{stream}n s{stream}n {REFERENCE} {prbs.pwl_text(times, volts, scale=-1.0)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the tree bench's PRBS7 stream sources.")
    parser.add_argument("--out", type=Path, default=OUTPUT, help=f"include file (default {OUTPUT.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    args.out.write_text(include_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())

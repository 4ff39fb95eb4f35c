#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tree_source  # noqa: E402
from tools import prbs  # noqa: E402

STREAMS = tree_source.STREAMS
PERIOD = 1 / tree_source.STREAM_RATE
LEAD_IN = tree_source.LEAD_IN
CLOCK_LEAD = tree_source.CLOCK_LEAD
REFERENCE = tree_source.REFERENCE

# the clock runs, is held low and runs again, so that an oscillator in the clock converter shows
RUN_CYCLES = 6
HELD_CYCLES = 5
# the duty restorer needs about 2.3 ns from a cold start, so the edges measured start later than that
SETTLE_CYCLES = 8
# one whole PRBS7 period a stream, and two bits for the converters' delay at the end
MEASURED_BITS = prbs.PERIOD
TAIL_BITS = 2
STREAM_BITS = RUN_CYCLES + HELD_CYCLES + SETTLE_CYCLES + MEASURED_BITS + TAIL_BITS
OUTPUT = ROOT / "benches" / "converter_source.inc"


def stream_bits(stream, count=STREAM_BITS):
    return tree_source.stream_bits(stream, count)


def bit_start(index):
    return LEAD_IN + index * PERIOD


def clock_stop():
    """Source times at which the clock is held low and at which it rises again."""
    first = LEAD_IN - CLOCK_LEAD
    return first + (RUN_CYCLES - 0.5) * PERIOD, first + (RUN_CYCLES + HELD_CYCLES) * PERIOD


def measured_window():
    """Source times of the centre of the first measured bit and of the centre of the bit after the last."""
    first = RUN_CYCLES + HELD_CYCLES + SETTLE_CYCLES
    return bit_start(first) + PERIOD / 2, bit_start(first + MEASURED_BITS) + PERIOD / 2


def stop_time():
    return bit_start(STREAM_BITS) + PERIOD / 4


def clock_levels(count=STREAM_BITS):
    held = [1, 0] * RUN_CYCLES + [0, 0] * HELD_CYCLES
    return held + [1, 0] * (count - RUN_CYCLES - HELD_CYCLES)


def include_text(count=STREAM_BITS):
    held, restart = clock_stop()
    lines = [
        "* written by benches/converter_source.py with benches/tree_source.py and tools/prbs.py; do not edit",
        f"* 2.5 GHz clock rising at {(LEAD_IN - CLOCK_LEAD) * 1e9:g} ns + k x 400 ps, held low from {held * 1e9:g} ns"
        f" and rising again at {restart * 1e9:g} ns,",
        f"* and four 2.5 Gb/s PRBS7 streams of {count} bits, stream n holding serial bits 4k+n, bit k starting at"
        f" {LEAD_IN * 1e9:g} ns + k x 400 ps, 150 mV a side",
    ]
    times, volts = tree_source.corners(clock_levels(count), 2 * tree_source.STREAM_RATE, LEAD_IN - CLOCK_LEAD)
    lines.append(f"vsckp sckp {REFERENCE} {prbs.pwl_text(times, volts)}")
    lines.append(f"vsckn sckn {REFERENCE} {prbs.pwl_text(times, volts, scale=-1.0)}")
    for stream in range(STREAMS):
        times, volts = tree_source.corners(stream_bits(stream, count), tree_source.STREAM_RATE, LEAD_IN)
        lines.append(f"vs{stream}p s{stream}p {REFERENCE} {prbs.pwl_text(times, volts)}")
        lines.append(f"vs{stream}n s{stream}n {REFERENCE} {prbs.pwl_text(times, volts, scale=-1.0)}")
    return "\n".join(lines) + "\n"


def expected_edges(stream, start, stop, count=STREAM_BITS):
    """Rising and falling transitions of a stream whose bit starts lie between start and stop."""
    bits = stream_bits(stream, count)
    rising = falling = 0
    for index in range(1, count):
        if start < bit_start(index) < stop and bits[index] != bits[index - 1]:
            if bits[index]:
                rising += 1
            else:
                falling += 1
    return rising, falling


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the converter bench's clock and PRBS7 stream sources.")
    parser.add_argument("--out", type=Path, default=OUTPUT, help=f"include file (default {OUTPUT.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    args.out.write_text(include_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())

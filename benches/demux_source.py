#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.prbs import prbs7  # noqa: E402

OUTPUT = ROOT / "benches" / "demux_source.inc"
SEED = 0x2A
BITS = 175
FIRST_BIT_PS = 500
BIT_PS = 100
# 25 ps from 20 to 80 %, so 42 ps from rail to rail
EDGE_PS = 42
PAIRS_PER_LINE = 7


def corners(bits):
    """Times in ps and levels (+1 or -1) of the positive side, one point pair at each change."""
    points = [(0, 1 if bits[0] else -1)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = FIRST_BIT_PS + index * BIT_PS
            points.append((start - EDGE_PS // 2, 1 if bits[index - 1] else -1))
            points.append((start + EDGE_PS // 2, 1 if bits[index] else -1))
    return points


def pwl(points):
    pairs = [f"{time}p {{{'hs' if level > 0 else '-hs'}}}" for time, level in points]
    lines = [" ".join(pairs[index:index + PAIRS_PER_LINE]) for index in range(0, len(pairs), PAIRS_PER_LINE)]
    return "pwl(\n" + "".join(f"+ {line}\n" for line in lines) + "+ )"


def text(seed=SEED, count=BITS):
    points = pwl(corners(prbs7(count, seed)))
    return (
        f"* written by benches/demux_source.py (PRBS7 seed {seed:#x}, {count} bits); edit the script, not this file\n"
        f"* bit n starts at {FIRST_BIT_PS} ps + n x {BIT_PS} ps, {{hs}} a side about the common mode dcm\n"
        f"vdp sdp dcm {points}\n"
        f"vdn dcm sdn {points}\n"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/demux_source.py")
    parser.add_argument("--out", default=str(OUTPUT), help="include file to write")
    arguments = parser.parse_args(argv)
    Path(arguments.out).write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())

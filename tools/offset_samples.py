#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.offset import OffsetError, spread  # noqa: E402

KIT = "ihp-sg13g2 0.3.0"
FIGURE = "chain_offset_mv"


def corner_values(folder, corner):
    runs = sorted(Path(folder).glob(f"spec/offset_samples/{corner}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise OffsetError(f"{folder}: no sample run of {corner}")
    values = []
    for run in runs:
        log = run / "command.log"
        found = re.findall(rf"^{FIGURE} = (\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE) if log.is_file() else []
        if len(found) != 1:
            raise OffsetError(f"{run.name}: {len(found)} values of {FIGURE}, not one")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise OffsetError(f"{run.name}: {FIGURE} is {found[0]}") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="sigma and worst chain offset of each corner's sample runs")
    parser.add_argument("folder", help="folder holding one signoff output folder per corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, default=300, help="samples each corner must hold")
    args = parser.parse_args(argv)
    print(f"kit {KIT}")
    failed = False
    for corner in args.corners:
        try:
            values = corner_values(Path(args.folder) / corner, corner)
            if len(values) != args.samples:
                raise OffsetError(f"{len(values)} samples, not {args.samples}")
            mean, sigma, worst = spread(values)
        except OffsetError as error:
            print(f"{corner}: error: {error}")
            failed = True
            continue
        print(f"{corner}: samples = {len(values)}, mean = {mean:.3f} mV, sigma = {sigma:.3f} mV, "
              f"worst = {worst:.3f} mV, 3.6 sigma = {3.6 * sigma:.2f} mV")
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import converter_source  # noqa: E402
from tools import convmeasure  # noqa: E402


def arguments(folder, vdd):
    start, stop = converter_source.measured_window()
    edges = [converter_source.expected_edges(stream, start, stop) for stream in range(converter_source.STREAMS)]
    return [
        str(folder / "converter.dat"), "--log", str(folder / "run.log"), "--vdd", vdd,
        "--start-ns", f"{start * 1e9:.6g}", "--stop-ns", f"{stop * 1e9:.6g}",
        "--edges", *(f"{rising}/{falling}" for rising, falling in edges),
    ]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDDL")
    if not folder or not vdd:
        sys.exit("error: SIGNOFF_DIR and SIGNOFF_VDDL must be set; run this bench through signoff")
    return convmeasure.main(arguments(Path(folder), vdd))


if __name__ == "__main__":
    sys.exit(main())

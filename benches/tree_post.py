#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import treemeasure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDDL")
    if not folder or not vdd:
        sys.exit("error: SIGNOFF_DIR and SIGNOFF_VDDL must be set; run this bench through signoff")
    folder = Path(folder)
    return treemeasure.main([str(folder / "tree.dat"), "--log", str(folder / "run.log"), "--vdd", vdd])


if __name__ == "__main__":
    sys.exit(main())

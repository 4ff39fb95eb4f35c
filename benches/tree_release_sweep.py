#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import treemeasure  # noqa: E402

CORNERS = ["ss_hot", "ss_cold", "ff_cold"]
STEPS = 41
STEP = 10e-12
FIRST_RELEASE = 1.4e-9
STOP = 6.5e-9
PERIOD = 400e-12
TREES = 4
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
FOLDER = ROOT / "build" / "tree_release_sweep"


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"error: no corner {name} in signoff/lane.limits.toml")


def header(corner, seed):
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    process = corner["process"]
    passive = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {models}/cornerRES.lib res_{passive['res']}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{passive['cap']}_mismatch",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vddl={corner['params']['vddl']}",
    ])


def deck(corner, seed, release):
    trees = "\n".join(
        f"xtree{index} 0 ck25 rst{index} q{index}0 q{index}1 q{index}2 q{index}3 q{index}4 q{index}5 q{index}6 q{index}7 "
        f"ck312_{index} vdd 0 tree8\ncw{index} rst{index} 0 10f\ncl{index} ck312_{index} 0 30f"
        for index in range(TREES))
    probes = " ".join(f"v(ck312_{index})" for index in range(TREES))
    return f"""release sweep: tree_rst and four trees
{header(corner, seed)}
.include {ROOT}/circuits/tree8.sp
.include {ROOT}/circuits/tree_rst.sp

vvdd vdd 0 {{vddl}}
vck sck 0 pulse(0 {{vddl}} 979p 40p 40p 160p 400p)
xa1 sck ck1 vdd 0 drive
xa2 ck1 ck25 vdd 0 drive
cwck ck25 0 40f
vrst srst 0 pwl(0 0 {release * 1e12:.1f}p 0 {release * 1e12 + 40:.1f}p {{vddl}})
rrst srst rst_n 50

* clock driver, the size of the converter's output stage
.subckt drive a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xp y a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 m=1 ad=3.8p as=4.55p pd=23.04u ps=28.64u
.ends

xrst rst_n ck25 rst0 rst1 rst2 rst3 vdd 0 tree_rst
{trees}

* dynamic nodes need rshunt, and the plain newton iterations fail on some samples
.option rshunt=1e12 noopiter

.control
set wr_singlescale
set wr_vecnames
tran 5p {STOP * 1e9:g}n
wrdata sweep.dat v(rst_n) {probes}
.endc
.end
"""


# each step moves the rst_n rise by 10 ps and draws a new mismatch sample (seed = step + 1); a tree
# released one edge late is a whole period behind, so the trees are in phase when their first ck312
# rises lie within half a period of each other
def run(name, step):
    corner = corner_settings(name)
    folder = FOLDER / name / f"step{step:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    release = FIRST_RELEASE + step * STEP
    (folder / "sweep.sp").write_text(deck(corner, step + 1, release))
    (folder / ".spiceinit").write_text(spiceinit())
    with open(folder / "sweep.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise treemeasure.MeasureError(f"{folder}: ngspice exit {done.returncode}")
    treemeasure.check_log(folder / "sweep.log")
    table = treemeasure.read_table(folder / "sweep.dat")
    vdd = float(corner["params"]["vddl"])
    firsts = []
    for index in range(TREES):
        rises = treemeasure.cmos_edges(table, f"ck312_{index}", vdd, True)
        rises = rises[rises > release]
        if rises.size == 0:
            raise treemeasure.MeasureError(f"{folder}: tree {index} gives no ck312 edge after the release")
        firsts.append(rises[0])
    return step, float(np.max(firsts) - np.min(firsts)), float(np.min(firsts) - release)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Release of rst_n swept over one 2.5 GHz period against four transistor trees.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner to run (default all three)")
    parser.add_argument("--steps", type=int, default=STEPS, help=f"release steps of 10 ps (default {STEPS})")
    args = parser.parse_args(argv)
    failed = False
    for name in args.corner or CORNERS:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda step: run(name, step), range(args.steps)))
        spread = max(result[1] for result in results)
        split = [result[0] for result in results if result[1] > PERIOD / 2]
        starts = sorted({round(result[2] / PERIOD) for result in results})
        print(f"{name}: {len(results)} releases, trees apart by at most {spread * 1e12:.1f} ps, "
              f"{len(split)} split, first ck312 {', '.join(str(start) for start in starts)} periods after rst_n")
        failed = failed or bool(split)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import treemeasure  # noqa: E402
from tools.treemeasure import MeasureError  # noqa: E402

CORNERS = ["ss_hot", "ss_cold", "ff_cold"]
STEPS = 41
STEP = 10e-12
# middle of the rst_n ramp at the first step; the tree bench releases at 2.3 ns, inside the sweep
FIRST_RELEASE = 2.1e-9
# the latest release position loads its first word near 8.0 ns at ss_hot
STOP = 8.4e-9
# ck25 runs steadily from here at every corner
SETTLE = 2e-9
# the trees, tree_rst and the capture flops get their supply at the start of the transient: the operating
# point then holds only the bias, the latches and the converters, and not the bistable stages of four trees
# (design note on the release sweep's operating point)
POWER_UP = 100e-12
PERIOD = 400e-12
WORD_BITS = 8
TREES = 4
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
FOLDER = ROOT / "build" / "tree_release_sweep"


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def corner_settings(name, limits=ROOT / "signoff" / "lane.limits.toml"):
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise MeasureError(f"no corner {name} in {limits}")


def spice_settings(config=ROOT / "signoff" / "lane.toml"):
    spice = tomllib.loads(Path(config).read_text()).get("spice", {})
    includes = [os.path.expandvars(entry) for entry in spice.get("include", [])]
    return spice.get("options", ""), includes


# the same sections as a mismatch sample of signoff sim
def header(corner, seed, options=""):
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    process = corner["process"]
    passives = {part: corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {models}/cornerRES.lib res_{passives['res']}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{passives['cap']}_mismatch",
        f".lib {models}/cornerHBT.lib hbt_{passives['hbt']}_mismatch",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed} {options}".rstrip(),
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines)


def thermal_nodesets():
    nodes = ["xbias.xqunit.t"] + [f"xbias.xqwide{index}.t" for index in range(1, 9)]
    nodes += [f"{name}.xq{index}.t" for name in ("xcv0", "xcv1", "xcv2", "xcv3", "xcvk") for index in range(1, 5)]
    nodes += [f"{name}.xq{index}.t" for name in ("xdrv0", "xdrv1", "xdrv2", "xdrv3", "xdrvk") for index in range(1, 7)]
    entries = [f"v({node})=0" for node in nodes]
    lines = [" ".join(entries[start:start + 6]) for start in range(0, len(entries), 6)]
    return "\n".join([".nodeset " + lines[0]] + ["+ " + line for line in lines[1:]])


def tree_block(index):
    qs = [f"q{index}_{bit}" for bit in range(WORD_BITS)]
    lines = [f"xtree{index} dd{index} ck25 rst{index} {' '.join(qs)} ck312_{index} vddt 0 tree8"]
    lines += [f"xcap{index}_{bit} qr{index}_{bit} qb{index}_{bit} ckr{index} {q} vrtl vrtl 0 sg13g2_dfrbp_1"
              for bit, q in enumerate(qs)]
    lines += [f"cwq{index}_{bit} {q} 0 15f" for bit, q in enumerate(qs)]
    lines += [f"cwck{index} ck312_{index} 0 30f",
              f"xroot{index} ckr{index} ck312_{index} vrtl 0 sg13g2_buf_8",
              f"ctree{index} ckr{index} 0 150f"]
    return "\n".join(lines)


def drivers():
    lines = ["rsckp sckp bckp 50", "rsckn sckn bckn 50",
             "xdrvk bckp bckn trk hld ckp ckn vbn vcc 0 cml_latch units=16"]
    for index in range(TREES):
        lines += [f"rs{index}p s{index}p b{index}p 50", f"rs{index}n s{index}n b{index}n 50",
                  f"xdrv{index} b{index}p b{index}n trk hld d{index}p d{index}n vbn vcc 0 cml_latch units=8"]
    lines += ["cwckp ckp 0 10f", "cwckn ckn 0 10f"]
    lines += [f"cwd{index}{side} d{index}{side} 0 10f" for index in range(TREES) for side in "pn"]
    return "\n".join(lines)


def probes():
    names = ["v(rst_n)", "v(ck25)"]
    for index in range(TREES):
        names += [f"v(rst{index})", f"v(xtree{index}.ckb)", f"v(ck312_{index})"]
    return " ".join(names)


def deck(corner, seed, release, stop=STOP):
    options, includes = spice_settings()
    circuits = ["bias", "cml_latch", "c2c", "c2c_ck", "tree8", "tree_rst"]
    include_lines = "\n".join([f".include {path}" for path in includes]
                              + [f".include {ROOT}/circuits/{name}.sp" for name in circuits])
    trees = "\n\n".join(tree_block(index) for index in range(TREES))
    ramp_begin, ramp_end = (release - 20e-12) * 1e12, (release + 20e-12) * 1e12
    return f"""release sweep: tree_rst and four trees behind the converters
{header(corner, seed, options)}
{include_lines}

* supplies and bias; the trees' supply vddt and the flops' vrtl rise from 0 at the start of the transient
vvcc vcc 0 {{vdd}}
vvdd vdd 0 {{vddl}}
vvddt vddt 0 pwl(0 0 {POWER_UP * 1e12:g}p {{vddl}})
vvrtl vrtl 0 pwl(0 0 {POWER_UP * 1e12:g}p {{vddl}})
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p
xbias iref vbn vbnh vcas vcc vdd 0 bias

* clock and streams through 50 ohm into the cml latches of the tree bench
.include {ROOT}/benches/tree_source.inc
vdcm dcm 0 {{vdd-0.15}}
vtrk trk 0 {{vdd-0.85}}
vhld hld 0 {{vdd-1.15}}
{drivers()}

* release
vrst srst 0 pwl(0 0 {ramp_begin:.1f}p 0 {ramp_end:.1f}p {{vddl}})
rrst srst rst_n 50

* converters, release and wires as in cmos_deser, with four whole trees
xcv0 d0p d0n dd0 vbn vbnh vcc vdd 0 c2c
xcv1 d1p d1n dd1 vbn vbnh vcc vdd 0 c2c
xcv2 d2p d2n dd2 vbn vbnh vcc vdd 0 c2c
xcv3 d3p d3n dd3 vbn vbnh vcc vdd 0 c2c
xcvk ckp ckn ck25 vbn vbnh vcc vdd 0 c2c_ck
xrst rst_n ck25 rst0 rst1 rst2 rst3 vddt 0 tree_rst
cw1 dd0 0 10f
cw2 dd1 0 10f
cw3 dd2 0 10f
cw4 dd3 0 10f
cw5 ck25 0 40f
cw6 rst0 0 10f
cw7 rst1 0 10f
cw8 rst2 0 10f
cw9 rst3 0 10f

* trees with their rtl capture flops and clock root
{trees}

* operating point as in the tree bench
.option rshunt=1e9 noopiter
.nodeset v(iref)=1.05 v(xbias.qbase)=0.8 v(xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05
{thermal_nodesets()}

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
tran 5p {stop * 1e9:g}n
wrdata sweep.dat {probes()}
.endc
.end
"""


def first_after(edges, moment):
    later = edges[edges > moment]
    return float(later[0]) if later.size else None


@dataclass
class Alignment:
    spread: float = 0.0
    divider_spread: float = 0.0
    release_setup: float = float("inf")
    edge: int = 0
    lead: float = 0.0
    clock_high: float = 0.0
    failures: list = field(default_factory=list)


def align(rst_n_rise, ck25_falls, releases, divider_edges, ck312_rises, ck312_falls):
    """Judge whether the trees leave reset on the same ck25 edge and load their first words together.

    releases[i] holds the falls of tree i's reset, divider_edges[i] its divider clock's rising edges and
    ck312_rises[i] and ck312_falls[i] its word clock's edges. The first word loads on the first ck312 fall
    after the release. A tree one edge late is a whole period behind the others, so the trees count as
    aligned while each compared edge lies within half a period of the others.
    """
    result = Alignment()
    trees = len(releases)
    if not trees or not (trees == len(divider_edges) == len(ck312_rises) == len(ck312_falls)):
        raise MeasureError("every tree needs its release, divider clock and ck312")
    firsts, words = [], []
    for index in range(trees):
        falls = np.asarray(releases[index], dtype=float)
        if falls.size != 1:
            raise MeasureError(f"tree {index}: its reset falls {falls.size} times, once expected")
        release = float(falls[0])
        if release <= rst_n_rise:
            raise MeasureError(f"tree {index}: its reset falls before rst_n rises")
        first = first_after(np.asarray(divider_edges[index], dtype=float), release)
        if first is None:
            raise MeasureError(f"tree {index}: no divider clock edge after its release")
        firsts.append(first)
        result.release_setup = min(result.release_setup, first - release)
        word_rises = np.asarray(ck312_rises[index], dtype=float)
        if np.any(word_rises < release):
            result.failures.append(f"tree {index}: ck312 rises while the tree is held in reset")
        rise = first_after(word_rises, release)
        load = None if rise is None else first_after(np.asarray(ck312_falls[index], dtype=float), rise)
        if load is None:
            raise MeasureError(f"tree {index}: ck312 does not rise and fall after its release")
        words.append([rise, load])
        high = load - rise
        if abs(high - WORD_BITS * PERIOD / 2) > PERIOD / 2:
            result.failures.append(f"tree {index}: ck312 high for {high * 1e12:.0f} ps")

    result.divider_spread = max(firsts) - min(firsts)
    if result.divider_spread > PERIOD / 2:
        late = int(np.argmax(firsts))
        result.failures.append(f"tree {late}: leaves reset {result.divider_spread * 1e12:.0f} ps after the first tree")
    words = np.array(words)
    spreads = words.max(axis=0) - words.min(axis=0)
    result.spread = float(spreads.max())
    for column, edge in enumerate(("rise", "fall")):
        if spreads[column] > PERIOD / 2:
            late = int(np.argmax(words[:, column]))
            result.failures.append(
                f"tree {late}: first ck312 {edge} lies {spreads[column] * 1e12:.0f} ps after the first tree's")

    # releasing edge counted from the first falling ck25 edge after the rst_n rise
    falls = np.asarray(ck25_falls, dtype=float)
    after = int(np.searchsorted(falls, rst_n_rise, side="right"))
    clocked = int(np.searchsorted(falls, min(firsts), side="right")) - 1
    if after >= falls.size or clocked < after:
        raise MeasureError("no falling ck25 edge between the rst_n rise and the first divider edge")
    result.edge = clocked - after + 1
    result.lead = float(falls[after] - rst_n_rise)
    return result


def clock_high(rises, falls, start=SETTLE):
    """Median high phase of a clock over its whole cycles after start."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = rises[rises > start]
    highs = []
    for rise, following in zip(rises[:-1], rises[1:]):
        fall = first_after(falls, rise)
        if fall is None or fall > following:
            raise MeasureError(f"ck25 does not fall between its rises at {rise * 1e9:.4g} and {following * 1e9:.4g} ns")
        highs.append(fall - rise)
    if len(highs) < 2:
        raise MeasureError(f"ck25 has fewer than two whole cycles after {start * 1e9:g} ns")
    return float(np.median(highs))


def measure(folder, vdd):
    treemeasure.check_log(folder / "sweep.log")
    table = treemeasure.read_table(folder / "sweep.dat")
    rst_n = treemeasure.cmos_edges(table, "rst_n", vdd, True)
    if rst_n.size != 1:
        raise MeasureError(f"rst_n rises {rst_n.size} times, once expected")
    ck25_falls = treemeasure.cmos_edges(table, "ck25", vdd, False)
    high = clock_high(treemeasure.cmos_edges(table, "ck25", vdd, True), ck25_falls)
    releases = [treemeasure.cmos_edges(table, f"rst{index}", vdd, False) for index in range(TREES)]
    dividers = [treemeasure.cmos_edges(table, f"xtree{index}.ckb", vdd, True) for index in range(TREES)]
    rises = [treemeasure.cmos_edges(table, f"ck312_{index}", vdd, True) for index in range(TREES)]
    falls = [treemeasure.cmos_edges(table, f"ck312_{index}", vdd, False) for index in range(TREES)]
    try:
        result = align(float(rst_n[0]), ck25_falls, releases, dividers, rises, falls)
    except MeasureError as error:
        raise MeasureError(f"{error}, ck25 high for {high * 1e12:.1f} ps") from None
    result.clock_high = high
    return result


@dataclass
class Run:
    corner: str
    step: int
    seed: int
    release: float
    alignment: Alignment = None
    error: str = ""

    @property
    def passed(self):
        return not self.error and self.alignment is not None and not self.alignment.failures

    def line(self):
        text = f"{self.corner} step {self.step:2d} release {self.release * 1e9:.3f} ns seed {self.seed}: "
        if self.error:
            return text + f"FAIL, no result: {self.error}"
        result = self.alignment
        text += (f"ck312 apart by {result.spread * 1e12:.1f} ps, "
                 f"divider edges by {result.divider_spread * 1e12:.1f} ps, "
                 f"release setup {result.release_setup * 1e12:.1f} ps, "
                 f"ck25 edge {result.edge} (rst_n {result.lead * 1e12:.0f} ps before edge 1), "
                 f"ck25 high for {result.clock_high * 1e12:.1f} ps")
        if result.failures:
            return text + ": FAIL, " + "; ".join(result.failures)
        return text + ": pass"


def run(name, step, stop=STOP, fresh=True):
    seed = step + 1
    release = FIRST_RELEASE + step * STEP
    record = Run(name, step, seed, release)
    try:
        corner = corner_settings(name)
        folder = FOLDER / name / f"step{step:02d}"
        if fresh:
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            (folder / ".spiceinit").write_text(spiceinit())
            (folder / "sweep.sp").write_text(deck(corner, seed, release, stop))
            with open(folder / "sweep.log", "w") as log:
                done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise MeasureError(f"ngspice exit {done.returncode}, see {folder / 'sweep.log'}")
        record.alignment = measure(folder, float(corner["params"]["vddl"]))
    except (MeasureError, OSError, KeyError) as error:
        record.error = str(error)
    return record


def summary(name, records):
    passed = [record for record in records if record.passed]
    measured = [record.alignment for record in records if record.alignment is not None]
    text = f"{name}: {len(passed)} of {len(records)} releases pass"
    if measured:
        edges = sorted({result.edge for result in measured})
        text += (f", ck312 apart by at most {max(result.spread for result in measured) * 1e12:.1f} ps, "
                 f"least release setup {min(result.release_setup for result in measured) * 1e12:.1f} ps, "
                 f"released by ck25 edge {' or '.join(str(edge) for edge in edges)}")
    return text, len(passed) == len(records)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Release of rst_n swept over one 2.5 GHz period against four transistor trees.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner to run (default all three)")
    parser.add_argument("--step", type=int, action="append", choices=range(STEPS), metavar="STEP",
                        help=f"release step to run, 0 to {STEPS - 1} (default all)")
    parser.add_argument("--stop-ns", type=float, default=STOP * 1e9,
                        help=f"transient stop time (default {STOP * 1e9:g})")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the runs already in build/tree_release_sweep")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = args.corner or CORNERS
    tasks = [(name, step) for name in corners for step in sorted(set(args.step or range(STEPS)))]
    records = {name: [] for name in corners}

    # one pool over every corner, in order, so that no slot idles at the end of a corner
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for record in pool.map(lambda task: run(*task, args.stop_ns * 1e-9, not args.measure_only), tasks):
            print(record.line(), flush=True)
            records[record.corner].append(record)

    clean = True
    for name in corners:
        text, passed = summary(name, records[name])
        print(text)
        clean = clean and passed
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())

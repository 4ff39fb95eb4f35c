#!/usr/bin/env python3

import importlib
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import deckparts  # noqa: E402
from tools import spicerun  # noqa: E402
from tools.offset import OffsetError, read_columns  # noqa: E402

CODES = 64


@dataclass
class Trim:
    code: int
    edges: tuple
    status: str
    table: list = field(repr=False)


def environment(name):
    return deckparts.environment(name, OffsetError)


def bits(code):
    if not 0 <= code < CODES:
        raise OffsetError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(6)]


def set_code(code):
    bits(code)
    return f"alter vcode dc = {code}"


def code_sources(vddl):
    # a dc sweep of vcode steps through the codes, each point from its neighbour's solution
    lines = []
    for bit in range(6):
        level = f"(v(code) + 0.5) / {2 ** bit}"
        lines.append(f"bt{bit} t{bit} 0 v = {vddl} * (floor({level}) - 2 * floor({level} / 2))")
    return "\n".join(lines)


# 30 fF stand in for the sampler data pairs. With the clock held at the pads, a latch that the clock
# keeps regenerating is bistable, and on a tt mismatch sample the null sweep's operating point then
# failed gmin and source stepping.
SAMPLER_LOAD = """csampp o4p 0 30f
csampn o4n 0 30f"""


# An HBT's self-heating node can overflow while an operating point is sought (NaN in the temperature limiting
# function), and the steppings then start from that state. Which start converges depends on the sample and the
# analysis, so a deck whose analysis fails runs once more from the other one. The dc sweeps converged best through
# the plain Newton iterations, the transients straight from gmin stepping (noopiter). Both keep the iteration
# limits at their defaults and a nodeset near the bias core's own solution.
START_POINT = ".nodeset v(iref)=1.05 v(xafe.xchain.xbias.qbase)=0.8 v(xafe.xchain.xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05"
NEWTON_FIRST = START_POINT
GMIN_FIRST = f".option noopiter\n{START_POINT}"
SWEEP_STARTS = (NEWTON_FIRST, GMIN_FIRST)
TRANSIENT_STARTS = (GMIN_FIRST, NEWTON_FIRST)


def afe_deck(header, netlist, vddl, control, source=None, start=GMIN_FIRST):
    drive = f'.include "{source}"' if source else "vtiap tiap 0 dc 0\nvtian tian 0 dc 0"
    return f"""* rx_afe offset and trim
.include "{header}"
.include "{netlist}"
{deckparts.hierarchy_text(deckparts.AFE)}
{deckparts.bench_parts()}

{deckparts.SUPPLIES}

{drive}
{deckparts.CHANNEL}

* added input offset, 10 uA gives about 1 mV across the terminations
iofs padn padp dc 0

* controls
vcode code 0 dc 32
{code_sources(vddl)}
vloop loop_en 0 dc 0

xafe padp padn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe

* loads: signal detect on stage 2, sampler data pairs, synchronisers
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp
{SAMPLER_LOAD}
chi ofs_hi 0 2f
clo ofs_lo 0 2f

{start}

.control
set numdgt=9
{control}
.endc
.end
"""


def run_ngspice(folder, name, text):
    try:
        return spicerun.run(folder, name, text)
    except spicerun.SpiceError as error:
        raise OffsetError(str(error)) from None


def run_started(folder, name, deck, starts):
    """Runs deck(start) from each start in turn until one passes."""
    try:
        return spicerun.run_started(folder, name, deck, starts,
                                    runner=lambda where, deck_name, text, marker: run_ngspice(where, deck_name, text))
    except spicerun.SpiceError as error:
        raise OffsetError(str(error)) from None


# Every code is solved, though rx_ctrl's search reads about 14. The codes it asks follow from the answers, so a
# sweep of those alone needs the search to drive ngspice point by point. Solved after the fact in the order asked,
# the 14 codes of tt sample 1 took 17 CPU s against 25 to 40 s for the 64 (same flags at every code), but 10 of
# the 14 points needed gmin stepping after a jump of up to 32 codes, where the 64-code sweep steps from a neighbour.
def sweep_control(vddl, name="table", downward=False):
    span = f"{CODES - 1} 0 -1" if downward else f"0 {CODES - 1} 1"
    return "\n".join([
        f"alter vloop dc = {vddl}",
        f"dc vcode {span}",
        "let control = v(xafe.ctlp) - v(xafe.ctln)",
        "let sense = v(xafe.e4p) - v(xafe.e4n)",
        "set wr_singlescale",
        f"wrdata {name}.dat v(ofs_hi) v(ofs_lo) control sense",
    ])


def ascending_rows(path):
    """The rows of a whole sweep, in either direction, by rising code."""
    try:
        columns = read_columns(path, 5)
    except OSError as error:
        raise OffsetError(f"{path}: {error.strerror or error}") from None
    rows = sorted(zip(*columns))
    if [row[0] for row in rows] != [float(code) for code in range(CODES)]:
        raise OffsetError(f"{path}: the sweep holds {len(rows)} points, not codes 0 to {CODES - 1}")
    return rows


def parse_table(path, vddl):
    codes, high, low, _, _ = read_columns(path, 5)
    if codes != [float(code) for code in range(CODES)]:
        raise OffsetError(f"{path}: the sweep holds {len(codes)} points, not codes 0 to {CODES - 1}")
    return [(code, int(high[code] > vddl / 2), int(low[code] > vddl / 2)) for code in range(CODES)]


def closed_point(path, code):
    """(ef4 output, integrator output) with the loop closed at code, from the sweep's data.

    A fresh closed-loop operating point failed every stepping on a tt mismatch sample that the sweep,
    starting from its neighbour's solution, solved at every code.
    """
    codes, _, _, control, sense = read_columns(path, 5)
    if codes != [float(index) for index in range(CODES)]:
        raise OffsetError(f"{path}: the sweep holds {len(codes)} points, not codes 0 to {CODES - 1}")
    bits(code)
    return sense[code], control[code]


def search(table):
    try:
        search_table = importlib.import_module("benches.search_table")
    except ImportError as error:
        raise OffsetError(f"the logic's trim search can't be loaded: {error}") from None
    try:
        result = search_table.run_search(table)
    except (ValueError, search_table.BenchError) as error:
        raise OffsetError(f"the logic's trim search: {error}") from None
    return Trim(result.code, (result.edge_hi, result.edge_lo), result.status, table)


def trim(folder=None, header=None, netlist=None, vddl=None):
    """rx_ctrl's search on this sample's table of closed-loop operating points, one a code.

    The loop is slow, so each operating point is where it settles. Arguments left out come from signoff's
    environment. A failed operating point or search error raises OffsetError; a failed search returns its status.
    """
    folder = Path(folder or environment("SIGNOFF_DIR"))
    header = header or environment("SIGNOFF_HEADER")
    netlist = netlist or environment("SIGNOFF_NETLIST")
    vddl = float(vddl or environment("SIGNOFF_VDDL"))
    # A code that fails from its neighbour's solution is solved afresh, and with noopiter that failed at tt sample
    # 2, code 46, so the first retry is a whole sweep down from code 63 from the plain Newton start. On ff_cold
    # sample 1 a point failed every stepping in both, and the upward sweep from gmin stepping (noopiter) solved
    # every code, so that is the last. A sweep that failed gives no row, since a failed operating point leaves the
    # vectors of the point before it in place.
    sweeps = (("trim", "table", False, NEWTON_FIRST, ""), ("trim_down", "table_down", True, NEWTON_FIRST, "from code 63"),
              ("trim_gmin", "table_gmin", False, GMIN_FIRST, "from gmin stepping"))
    failures = []
    for name, table, downward, start, retry in sweeps:
        if failures:
            print(f"retry trim {retry} ({spicerun.attempt_note(failures[-1])})")
        for stale in ("table.dat", f"{table}.dat"):
            (folder / stale).unlink(missing_ok=True)
        try:
            run_ngspice(folder, name, afe_deck(header, netlist, vddl, sweep_control(vddl, table, downward), start=start))
        except OffsetError as error:
            failures.append(str(error))
            continue
        rows = ascending_rows(folder / f"{table}.dat")
        if table != "table":
            (folder / "table.dat").write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
        break
    else:
        raise OffsetError(f"the trim sweep failed from every start: {'; '.join(failures)}")
    return search(parse_table(folder / "table.dat", vddl))


def main():
    try:
        result = trim()
    except OffsetError as error:
        sys.exit(f"error: {error}")
    print(f"trim_code = {result.code}")
    print(f"trim_hi_fall_code = {result.edges[0]}")
    print(f"trim_lo_rise_code = {result.edges[1]}")
    print(f"trim status {result.status}")
    if result.status != "ok":
        sys.exit(f"error: the trim search failed ({result.status})")


if __name__ == "__main__":
    main()

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PERIOD = 400e-12
WORD_BITS = 8
# an excursion inside 10 % of the supply around the threshold is not a crossing
HYSTERESIS = 0.1
# 10 % of the smallest CML swing that the converters must take
CML_HYSTERESIS = 0.02
MAX_CONVERTER_DELAY = 600e-12
RELEASE_GUARD = 100e-12
# the first word after the release ends with the bit of the ckfall edge this many edges after
# the one that follows the first falling ck25 edge after the rst_n rise
WORD_BOUNDARY = 10
TREE = "xdeser.xtree."
CONVERTERS = [("d0p", "d0n", "dd0"), ("d1p", "d1n", "dd1"), ("d2p", "d2n", "dd2"), ("d3p", "d3n", "dd3")]
CLOCK_CONVERTER = ("ckp", "ckn", "ck25")
SUPPLIES = {"icc_ma": "i(vvcc)", "idd_ma": "i(vvdd)", "iddt_ma": "i(vvddt)"}


class MeasureError(Exception):
    """An input problem that makes a figure impossible to measure."""


def key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


@dataclass
class Table:
    path: str
    names: list
    data: np.ndarray

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        keys = [key(entry) for entry in self.names]
        if keys.count(key(name)) != 1:
            raise MeasureError(f"{self.path}: no single column {name!r}")
        return self.data[:, keys.index(key(name))]


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} rows, a transient needs more")
    names = lines[0].split()
    if key(names[0]) != "time":
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not time")
    try:
        data = np.array([[float(entry) for entry in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return Table(str(path), names, data)


def crossings(time, values, level, hysteresis, rising=None):
    """Times where values cross level, after leaving the band of level +/- hysteresis on the other side."""
    state = 0
    found = []
    for index in range(1, len(values)):
        value = values[index]
        if value > level + hysteresis:
            new = 1
        elif value < level - hysteresis:
            new = -1
        else:
            continue
        if state and new != state:
            # the crossing itself is the last pass through level before the band was left
            last = index - 1
            while last > 0 and (values[last] > level if new > 0 else values[last] < level):
                last -= 1
            t0, t1, v0, v1 = time[last], time[last + 1], values[last], values[last + 1]
            moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if rising is None or rising == (new > 0):
                found.append(moment)
        state = new
    return np.array(found)


def cmos_edges(table, name, vdd, rising=None):
    return crossings(table.time, table.column(name), vdd / 2, HYSTERESIS * vdd, rising)


def margins(events, clock, what):
    """Least time from an event to the next clock edge, and from the previous clock edge to an event."""
    events = np.asarray(events, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if events.size == 0:
        raise MeasureError(f"{what}: no edges to measure")
    after = np.searchsorted(clock, events, side="right")
    if np.any(after == 0) or np.any(after >= clock.size):
        raise MeasureError(f"{what}: an edge has no clock edge on one side")
    return float(np.min(clock[after] - events)), float(np.min(events - clock[after - 1]))


def converter_delays(table, positive, negative, output, vdd, start):
    """Delays from the input pair's zero crossings to the output's vdd/2 crossings, by direction."""
    time = table.time
    inputs = {}
    for rising in (True, False):
        inputs[rising] = crossings(time, table.column(positive) - table.column(negative), 0.0, CML_HYSTERESIS, rising)
    delays = {}
    for rising in (True, False):
        outs = cmos_edges(table, output, vdd, rising)
        found = []
        for moment in inputs[rising][inputs[rising] >= start]:
            later = outs[outs > moment]
            if later.size == 0 or later[0] - moment > MAX_CONVERTER_DELAY:
                if moment > time[-1] - MAX_CONVERTER_DELAY:
                    continue
                raise MeasureError(f"{output} does not follow its input edge at {moment * 1e9:.4g} ns")
            found.append(later[0] - moment)
        if not found:
            raise MeasureError(f"{output}: no {'rising' if rising else 'falling'} edge after {start * 1e9:.4g} ns")
        delays[rising] = np.array(found)
    return delays


def converter_mismatch(data, clock):
    """Worst difference between any data edge's delay and the clock converter's delays of the same direction."""
    worst = 0.0
    for rising in (True, False):
        low, high = float(np.min(clock[rising])), float(np.max(clock[rising]))
        for delays in data:
            worst = max(worst, float(np.max(np.abs(delays[rising] - low))), float(np.max(np.abs(delays[rising] - high))))
    return worst


def chain_delay(inputs, outputs, limit=2 * PERIOD, bin_width=10e-12):
    """Delay of a chain from the edges at its input and output, as the most common edge-to-edge gap.

    A PRBS stream has irregular edges, so only the true delay repeats for every edge.
    """
    gaps = np.concatenate([outputs[(outputs > edge) & (outputs < edge + limit)] - edge for edge in inputs])
    if gaps.size == 0:
        raise MeasureError("no output edge follows an input edge")
    counts, bins = np.histogram(gaps, bins=np.arange(0, limit + bin_width, bin_width))
    peak = bins[int(np.argmax(counts))]
    near = gaps[np.abs(gaps - peak - bin_width / 2) <= 2 * bin_width]
    if near.size < 0.5 * min(inputs.size, outputs.size):
        raise MeasureError("the chain's edges do not follow its input edges at one delay")
    return float(np.median(near))


def source_edges(clock, sources, reference):
    """For each clock edge, the source edge it comes from, taking the chain length nearest reference."""
    if clock.size == 0 or sources.size < 2:
        raise MeasureError("too few clock edges")
    earlier = [clock_edge - sources[sources < clock_edge][-1] for clock_edge in clock if np.any(sources < clock_edge)]
    base = float(np.median(earlier))
    chain = base + PERIOD * round((reference - base) / PERIOD)
    found = []
    for clock_edge in clock:
        nearest = sources[int(np.argmin(np.abs(sources - (clock_edge - chain))))]
        if abs(clock_edge - chain - nearest) > PERIOD / 4:
            raise MeasureError(f"the clock edge at {clock_edge * 1e9:.4g} ns has no source edge")
        found.append(nearest)
    return np.array(found)


def release_time(table, vdd, reset, reset_b):
    """Instant the tree's dividers leave reset: the later of its reset falling and its complement rising."""
    falls = cmos_edges(table, reset, vdd, False)
    rises = cmos_edges(table, reset_b, vdd, True)
    if falls.size != 1 or rises.size != 1:
        raise MeasureError(f"the tree's reset must be released exactly once ({falls.size} falls, {rises.size} rises)")
    return max(float(falls[0]), float(rises[0]))


def release_edge(rst_n_rise, clock_falls, guard=RELEASE_GUARD):
    """Index of the first falling ck25 edge after the rst_n rise, which the synchroniser takes."""
    after = int(np.searchsorted(clock_falls, rst_n_rise, side="right"))
    if after == 0 or after >= clock_falls.size:
        raise MeasureError("rst_n does not rise between two falling ck25 edges")
    gap = min(clock_falls[after] - rst_n_rise, rst_n_rise - clock_falls[after - 1])
    if gap < guard:
        raise MeasureError(f"rst_n rises {gap * 1e12:.0f} ps from a falling ck25 edge, so the releasing edge is not known")
    return after


def sample_sources(sample_edges, ck25_falls, reference, settle):
    """The tree's sample edges after settle, with the ck25 edge each comes from.

    Edges before settle are left out, because the clock converter's duty restorer can give runt clock
    pulses while it starts.
    """
    edges = sample_edges[sample_edges > settle]
    return edges, source_edges(edges, ck25_falls, reference)


def release_sample(sources, releasing):
    """Index of the tree's sample edge that comes from the releasing ck25 edge.

    sources[i] is the ck25 edge that sample edge i comes from. The tree's clock chain can be longer than a
    period, so the sample edges recorded may start one or more ck25 edges late, and an index into the ck25
    edges is not an index into the sample edges.
    """
    found = np.flatnonzero(sources == releasing)
    if found.size != 1:
        raise MeasureError(f"{found.size} sample edges come from the releasing ck25 edge, one expected")
    return int(found[0])


@dataclass
class WordCheck:
    errors: int
    words: int
    boundary: int


def check_words(expected, sample_edges, loads, words, boundary_start, boundary=WORD_BOUNDARY, update=0.0):
    """Compare the words with the stream.

    expected[i] is the bit the first flop must take at sample_edges[i]. A word loaded at
    loads[m] holds the eight samples whose shift updates (sample edge + update) come before the
    load, earliest in q0. words[m] is the word read at the next ck312 rise. The first load's last
    sample must lie boundary samples after boundary_start, or else every word counts as wrong.
    """
    if len(loads) != len(words):
        raise MeasureError("a word has no load edge")
    if not len(loads):
        raise MeasureError("no word to check")
    errors = 0
    last_of_first = None
    for load, word in zip(loads, words):
        last = int(np.searchsorted(sample_edges + update, load, side="left")) - 1
        if last < WORD_BITS - 1:
            raise MeasureError(f"the word loaded at {load * 1e9:.4g} ns has fewer than {WORD_BITS} samples before it")
        if last_of_first is None:
            last_of_first = last
        want = np.asarray(expected[last - WORD_BITS + 1:last + 1])
        errors += int(np.any(want != np.asarray(word)))
    found = last_of_first - boundary_start
    if found != boundary:
        errors = len(words)
    return WordCheck(errors, len(words), found)


def measure(table, vdd, settle):
    figures = {}
    time = table.time
    if time[-1] <= settle + 4 * WORD_BITS * PERIOD:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.4g} ns, too soon after {settle * 1e9:.4g} ns")

    # converters
    clock = converter_delays(table, *CLOCK_CONVERTER, vdd, settle)
    data = [converter_delays(table, *names, vdd, settle) for names in CONVERTERS]
    every = np.concatenate([np.concatenate([delays[True], delays[False]]) for delays in data])
    figures["c2c_delay_ps"] = float(np.mean(every)) * 1e12
    figures["c2c_clock_rise_ps"] = float(np.mean(clock[True])) * 1e12
    figures["c2c_clock_fall_ps"] = float(np.mean(clock[False])) * 1e12
    figures["c2c_mismatch_ps"] = converter_mismatch(data, clock) * 1e12
    figures["c2c_edges"] = int(every.size)

    # release
    ck25_falls = cmos_edges(table, "ck25", vdd, False)
    rst_n_rise = cmos_edges(table, "rst_n", vdd, True)
    if rst_n_rise.size != 1:
        raise MeasureError(f"rst_n rises {rst_n_rise.size} times, the bench needs one release")
    first = release_edge(float(rst_n_rise[0]), ck25_falls)
    release = release_time(table, vdd, "xdeser.rst0", TREE + "rstb")
    divider_clock = cmos_edges(table, TREE + "ckb", vdd, True)
    setup, hold = margins([release], divider_clock, "release")
    figures["release_setup_ps"] = setup * 1e12
    figures["release_hold_ps"] = hold * 1e12

    running = release + 2 * PERIOD

    # first flop, mid-bit
    ckfall = cmos_edges(table, TREE + "ckfall", vdd, True)
    data_edges = cmos_edges(table, TREE + "data", vdd)
    setup, hold = margins(data_edges[data_edges > settle], ckfall, "first flop")
    figures["tree_setup_ps"] = setup * 1e12
    figures["tree_hold_ps"] = hold * 1e12

    # divider loops: each flop's x node settles before its next rising clock edge
    half_b = cmos_edges(table, TREE + "halfb", vdd, True)
    slack = math.inf
    for node, edges in (("xd0.x", divider_clock), ("xr0.x", half_b), ("xr2.x", half_b)):
        moments = cmos_edges(table, TREE + node, vdd)
        moments = moments[(moments > running) & (moments < edges[-1])]
        slack = min(slack, margins(moments, edges, node)[0])
    figures["divider_slack_ps"] = slack * 1e12

    # retiming flop
    ckrise = cmos_edges(table, TREE + "ckrise", vdd, True)
    ring = cmos_edges(table, TREE + "ring1", vdd)
    ring = ring[(ring > running) & (ring < ckrise[-1])]
    setup, hold = margins(ring, ckrise, "retiming flop")
    figures["retime_setup_ps"] = setup * 1e12
    figures["retime_hold_ps"] = hold * 1e12

    # word register against the shift updates
    loads = cmos_edges(table, TREE + "wordn", vdd, True)
    loads = loads[loads > running]
    updates = np.sort(np.concatenate([cmos_edges(table, TREE + f"shift{index}", vdd) for index in range(WORD_BITS)]))
    updates = updates[updates > running]
    before, after = [], []
    for load in loads:
        earlier, later = updates[updates < load], updates[updates > load]
        if earlier.size == 0 or later.size == 0:
            continue
        before.append(load - earlier[-1])
        after.append(later[0] - load)
    if not before:
        raise MeasureError("no word load lies between two shift updates")
    figures["word_setup_ps"] = min(before) * 1e12
    figures["word_hold_ps"] = min(after) * 1e12

    # words, against the stream at the converter input
    # the tree's clock chain can be longer than a period, so its length is taken as the one closest
    # to the data chain's, which the design matches to it within half a period
    data_chain = chain_delay(cmos_edges(table, "dd0", vdd, True), cmos_edges(table, TREE + "data", vdd, True))
    ckfall, sources = sample_sources(ckfall, ck25_falls, data_chain, settle)
    instants = sources - float(np.mean(clock[False]))
    stream = np.interp(instants, table.time, table.column("d0p") - table.column("d0n")) > 0
    boundary_start = release_sample(sources, ck25_falls[first])
    shift0 = cmos_edges(table, TREE + "shift0", vdd)
    update = float(np.median([moment - ckfall[ckfall < moment][-1] for moment in shift0[shift0 > running]]))
    rises = cmos_edges(table, "ck312", vdd, True)
    loads = loads[loads < rises[-1]]
    words, used = [], []
    for load in loads:
        rise = rises[rises > load][0]
        words.append([int(np.interp(rise, time, table.column(f"q{index}")) > vdd / 2) for index in range(WORD_BITS)])
        used.append(load)
    check = check_words(stream.astype(int), ckfall, np.array(used), words, boundary_start, WORD_BOUNDARY, update)
    figures["word_errors"] = check.errors
    figures["words_checked"] = check.words
    figures["word_boundary"] = check.boundary
    periods = np.diff(rises[rises > running])
    if periods.size == 0:
        raise MeasureError("ck312 has fewer than two rising edges after the release")
    figures["ck312_period_ps"] = float(np.max(np.abs(periods - WORD_BITS * PERIOD)) + WORD_BITS * PERIOD) * 1e12

    # word stable around the ck312 rise
    q_edges = np.sort(np.concatenate([cmos_edges(table, f"q{index}", vdd) for index in range(WORD_BITS)]))
    rises = rises[rises > running]
    q_edges = q_edges[(q_edges > rises[0]) & (q_edges < rises[-1])]
    setup, hold = margins(q_edges, rises, "q")
    figures["q_setup_ps"] = setup * 1e12
    figures["q_hold_ps"] = hold * 1e12

    # supplies over whole words after the release
    window = (time >= running) & (time <= running + 4 * WORD_BITS * PERIOD)
    for name, column in SUPPLIES.items():
        figures[name] = -float(np.trapezoid(table.column(column)[window], time[window]) / (time[window][-1] - time[window][0])) * 1e3
    return figures


LOG_FAILURES = re.compile(r"timestep too small|could not be simulated|no such vector|^\s*error\b",
                          re.IGNORECASE | re.MULTILINE)
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
# each method that ngspice tries for an operating point ends in one of these, the transient op last of all
STEPPING = re.compile(r"stepping (completed|failed)|transient op (finished successfully|failed)", re.IGNORECASE)


def check_log(path):
    """Fail on any ngspice error, and on an operating point whose last method failed.

    gmin stepping may fail and source stepping or the transient op then complete, which leaves a valid operating
    point. A singular matrix is met on the way and fails the run only when no method completed.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    found = LOG_FAILURES.search(text)
    if found:
        raise MeasureError(f"{path}: the simulation reports '{found.group(0).strip()}'")
    steps = [completed or finished for completed, finished in STEPPING.findall(text)]
    if steps and steps[-1].lower() == "failed":
        raise MeasureError(f"{path}: the operating point's last stepping method failed")
    if SINGULAR.search(text) and not steps:
        raise MeasureError(f"{path}: the simulation reports 'singular matrix' and no stepping method completed")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Timing figures of the tree bench.")
    parser.add_argument("table", help="wrdata table of the bench")
    parser.add_argument("--log", help="ngspice log to check for failed steps")
    parser.add_argument("--vdd", type=float, required=True, help="CMOS supply, V")
    parser.add_argument("--settle-ns", type=float, default=2.0, help="edges before this are not measured (default 2)")
    args = parser.parse_args(argv)
    try:
        if args.log:
            check_log(args.log)
        figures = measure(read_table(args.table), args.vdd, args.settle_ns * 1e-9)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tools.prbs import BIT_RATE, LEAD_IN, PERIOD, prbs7

# below two register lengths a few wrong bits can move the best rotation
ALIGN_MIN_BITS = 14
CMOS_HYSTERESIS = 0.1
CML_HYSTERESIS = 0.02
EDGE_HYSTERESIS = 0.005
MIN_EDGE_INSTANTS = 8
WORD_BITS = 8
UNIT_INTERVAL = 1 / BIT_RATE

# tree_rst releases the tree on the second rising ck25 edge after the first one that follows the
# rst_n rise, and tree8's first word starts with the stream sample of that edge
RELEASE_EDGES = 2
RELEASE_GUARD_PS = 100.0

# an excursion inside 10 % of a waveform's own swing around zero is not a crossing
SWING_HYSTERESIS = 0.1
DATA_DELAY_PS = (0.0, 300.0)
# half a clock period, so that an inverted pair finds no crossing instead of one 100 ps late
CLOCK_DELAY_PS = (0.0, 100.0)


class MeasureError(Exception):
    """An input problem that makes a figure impossible to measure."""


def normalise(name):
    """Common key of a column name, so that dd0, v(dd0), i(vx) and vx#branch resolve."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    elif key.startswith("i(") and key.endswith(")"):
        key = key[2:-1] + "#branch"
    return key


@dataclass
class Table:
    path: str
    names: list
    data: np.ndarray

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        if name in self.names:
            return self.data[:, self.names.index(name)]
        keys = [normalise(entry) for entry in self.names]
        key = normalise(name)
        if keys.count(key) == 1:
            return self.data[:, keys.index(key)]
        if keys.count(key) > 1:
            raise MeasureError(f"{self.path}: column {name!r} matches more than one column")
        raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")

    def differential(self, pair):
        return self.column(pair[0]) - self.column(pair[1])


def read_table(path, min_rows=2):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty table")
    names = lines[0][1].split()
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    try:
        data = np.loadtxt([line for _, line in rows], dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        diagnose(path, names, rows)

    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, col = bad[0]
        raise MeasureError(f"{path}:{rows[row][0]}: {rows[row][1].split()[col]!r} in {names[col]} is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        row = int(np.flatnonzero(np.diff(data[:, 0]) < 0)[0]) + 1
        raise MeasureError(f"{path}:{rows[row][0]}: time runs backwards")
    return Table(str(path), names, data)


def diagnose(path, names, rows):
    for number, line in rows:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
        for entry in fields:
            try:
                float(entry)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {entry!r} is not a number") from None
    raise MeasureError(f"{path}: unreadable table")


def crossings(time, values, level, rising=True, hysteresis=0.0):
    """Times at which values cross level in one direction, by linear interpolation.

    A crossing counts once the signal has left the band level +/- hysteresis on the
    far side, and its time is the last crossing of level before that.
    """
    high = values >= level + hysteresis
    low = values < level if hysteresis == 0 else values <= level - hysteresis
    decided = np.flatnonzero(high | low)
    if len(decided) < 2:
        return np.array([])
    state = high[decided]
    flips = np.flatnonzero(state[1:] != state[:-1]) + 1

    found = []
    for flip in flips:
        if state[flip] != rising:
            continue
        first, last = decided[flip - 1], decided[flip]
        above = values[first:last + 1] >= level
        steps = np.flatnonzero(above[1:] != above[:-1])
        j = first + steps[-1]
        fraction = (level - values[j]) / (values[j + 1] - values[j])
        found.append(time[j] + fraction * (time[j + 1] - time[j]))
    return np.array(found)


def in_window(table, instants, settle_ns):
    """Mask of the instants after the settle time and inside the table."""
    instants = np.asarray(instants)
    return (instants >= settle_ns * 1e-9) & (instants <= table.time[-1])


def sample(table, name, instants):
    return np.interp(instants, table.time, table.column(name))


@dataclass
class Alignment:
    rotation: int
    errors: int
    inverted_rotation: int
    inverted_errors: int


def prbs_reference():
    return np.array(prbs7(PERIOD), dtype=int)


def align_prbs(bits):
    """Best rotation of PRBS7 against a bit stream, and the best inverted match apart."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) < ALIGN_MIN_BITS:
        raise MeasureError(f"{len(bits)} bits sampled, at least {ALIGN_MIN_BITS} needed to align PRBS7")

    reference = prbs_reference()
    positions = np.arange(len(bits))
    errors = np.array([np.count_nonzero(reference[(rotation + positions) % PERIOD] != bits) for rotation in range(PERIOD)])
    inverted = len(bits) - errors
    rotation = int(np.argmin(errors))
    inverted_rotation = int(np.argmin(inverted))
    return Alignment(rotation, int(errors[rotation]), inverted_rotation, int(inverted[inverted_rotation]))


def expected_bit(rotation, index):
    """PRBS7 bit expected at merged position index for an alignment rotation."""
    return prbs_reference()[(rotation + np.asarray(index)) % PERIOD]


@dataclass
class BitResult:
    bit_errors: int
    bits_compared: int
    rotation: int
    inverted_errors: int
    order: list
    instants: np.ndarray
    merged: np.ndarray = field(repr=False)
    clock: str = "ck25"
    clock_edges: np.ndarray = field(default=None, repr=False)
    first_edge: int = 0


def compare_bits(table, order, clock="ck25", vdd=1.2, offset_ps=0.0, settle_ns=0.0):
    """Sample the 2.5 Gb/s streams, merge them in order and align the result once to PRBS7.

    Bit 4k+i of the merged stream is the k-th sample of the i-th stream in order, and
    stream sample k is taken offset_ps after the k-th rising clock edge in the window.
    """
    if len(set(order)) != len(order):
        raise MeasureError(f"stream order {','.join(order)} repeats a stream")
    threshold = vdd / 2
    edges = crossings(table.time, table.column(clock), threshold, True, CMOS_HYSTERESIS * vdd)
    instants = edges + offset_ps * 1e-12
    keep = in_window(table, instants, settle_ns)
    first = int(np.argmax(keep)) if keep.any() else len(edges)
    instants = instants[keep]

    streams = [sample(table, name, instants) > threshold for name in order]
    merged = np.array(streams, dtype=int).T.reshape(-1)
    alignment = align_prbs(merged)
    return BitResult(
        bit_errors=alignment.errors,
        bits_compared=min(len(merged), PERIOD),
        rotation=alignment.rotation,
        inverted_errors=alignment.inverted_errors,
        order=list(order),
        instants=instants,
        merged=merged,
        clock=clock,
        clock_edges=edges,
        first_edge=first,
    )


@dataclass
class Release:
    edge: int
    time: float
    margin_ps: float


def release_edge(table, bits, reset="rst_n", vdd=1.2, guard_ps=RELEASE_GUARD_PS, edges_after=RELEASE_EDGES,
                 release_on="rising"):
    """Index into bits.clock_edges of the rising edge whose stream sample starts the tree's first word.

    The reference is the first clock edge of the release_on direction after the rise of reset,
    and the first word starts edges_after stream samples after that edge's own sample, the first
    one taken no earlier than a quarter period before it. The rise
    must lie at least guard_ps from every edge of that direction, because the synchroniser may
    otherwise resolve on either side.
    """
    if release_on not in ("rising", "falling"):
        raise MeasureError(f"release edge direction {release_on!r} is neither rising nor falling")
    rises = crossings(table.time, table.column(reset), vdd / 2, True, CMOS_HYSTERESIS * vdd)
    if len(rises) != 1:
        raise MeasureError(f"{reset} rises {len(rises)} times, and the tree's word boundary needs exactly one release")
    rise = rises[0]
    edges = bits.clock_edges
    references = edges if release_on == "rising" else \
        crossings(table.time, table.column(bits.clock), vdd / 2, False, CMOS_HYSTERESIS * vdd)
    after = int(np.searchsorted(references, rise, side="right"))
    if after == 0 or after >= len(references):
        raise MeasureError(f"{bits.clock} has no {release_on} edge before or after the {reset} rise at {rise * 1e9:.4g} ns")
    margin = min(references[after] - rise, rise - references[after - 1]) * 1e12
    if margin < guard_ps:
        raise MeasureError(f"{reset} rises {margin:.0f} ps from a {release_on} {bits.clock} edge, closer than "
                           f"{guard_ps:g} ps, so the edge that releases the tree is not known")

    # the reference edge's own stream sample is the first one taken no earlier than a quarter period before it
    offset = bits.instants[0] - edges[bits.first_edge]
    own = int(np.searchsorted(edges + offset, references[after] - 0.25 * np.median(np.diff(edges))))
    if own + edges_after >= len(edges):
        raise MeasureError(f"{bits.clock} has too few edges after the {reset} rise at {rise * 1e9:.4g} ns")
    return Release(own + edges_after, float(rise), float(margin))


@dataclass
class WordResult:
    word_errors: int
    word_bits_compared: int
    delay_words: int
    lane: int
    edges: np.ndarray
    first_index: np.ndarray
    release_margin_ps: float = float("nan")


def compare_words(table, bits, stream, outputs=tuple(f"q{index}" for index in range(WORD_BITS)), clock="ck312",
                  vdd=1.2, offset_ps=0.0, settle_ns=0.0, max_word_delay=4, reset="rst_n", guard_ps=RELEASE_GUARD_PS,
                  release_edges=RELEASE_EDGES, release_on="rising"):
    """Compare the tree's words with its input stream as predicted from the PRBS7 alignment.

    outputs lists the tree outputs from the earliest bit to the latest, read offset_ps
    after each rising word clock edge. The tree's first word starts with the stream
    sample of the release edge (release_edge), so every word starts a whole number of
    words after it. The word read at an edge is compared with the latest word whose
    eight samples all came before the reading, or one delay_words words older, and
    only delay_words is searched, from 0 to max_word_delay. A word that would start
    before the release is never compared.
    """
    if stream not in bits.order:
        raise MeasureError(f"tree stream {stream!r} is not in the stream order {','.join(bits.order)}")
    if len(outputs) != WORD_BITS:
        raise MeasureError(f"a tree word has {WORD_BITS} outputs, {len(outputs)} given")
    if max_word_delay < 0:
        raise MeasureError("the word delay range must not be negative")
    if len(bits.instants) < 2 or bits.clock_edges is None:
        raise MeasureError("too few stream samples to place the tree's words")
    lane = bits.order.index(stream)
    count = len(bits.order)
    release = release_edge(table, bits, reset, vdd, guard_ps, release_edges, release_on)
    boundary = release.edge - bits.first_edge

    threshold = vdd / 2
    edges = crossings(table.time, table.column(clock), threshold, True, CMOS_HYSTERESIS * vdd)
    edges = edges[in_window(table, edges + offset_ps * 1e-12, settle_ns)]
    if len(edges) == 0:
        raise MeasureError(f"no {clock} edge inside the stream samples")
    readings = edges + offset_ps * 1e-12

    # round at the mean phase of all readings, so that a reading a few ps from a word
    # boundary cannot pick a different word from its neighbours
    period = (bits.instants[-1] - bits.instants[0]) / (len(bits.instants) - 1)
    position = (readings - bits.instants[0]) / period
    complete = (position - boundary - (WORD_BITS - 1)) / WORD_BITS
    phase = np.angle(np.mean(np.exp(2j * np.pi * complete))) / (2 * np.pi) % 1.0
    latest = np.round(complete - phase).astype(int)
    if latest.min() < 0:
        raise MeasureError(f"the {clock} edge at {edges[0] * 1e9:.4g} ns comes before the tree's first word; settle later")

    words = np.array([sample(table, name, readings) > threshold for name in outputs], dtype=int).T

    best = None
    for delay in range(min(max_word_delay, int(latest.min())) + 1):
        first = boundary + WORD_BITS * (latest - delay)
        stream_index = first[:, None] + np.arange(WORD_BITS)[None, :]
        predicted = expected_bit(bits.rotation, count * stream_index + lane)
        errors = int(np.count_nonzero(predicted != words))
        if best is None or errors < best[0]:
            best = (errors, delay, first)

    errors, delay, first = best
    return WordResult(errors, words.size, delay, lane, edges, first, release.margin_ps)


def latency_analog(bits, words, starts):
    """Time from the source start of each word's first bit to its ck312 edge, in ns (the worst word).

    starts holds the start time of each source bit, the source sending prbs7() from
    its first bit on. Each stream bit is matched to the latest source bit of the same
    PRBS7 position that started before the bit was sampled. A wrong word has no
    latency, so any word error fails.
    """
    if words.word_errors:
        raise MeasureError(f"the tree's words hold {words.word_errors} wrong bits, so no word can be timed")
    starts = np.asarray(starts, dtype=float)
    instants = bits.instants
    if len(instants) < 2:
        raise MeasureError("too few stream samples to time the words")
    period = (instants[-1] - instants[0]) / (len(instants) - 1)

    delays = []
    for edge, first in zip(words.edges, words.first_index):
        first = int(first)
        sampled = instants[first] if 0 <= first < len(instants) else instants[0] + first * period
        position = (bits.rotation + len(bits.order) * first + words.lane) % PERIOD
        latest = int(np.searchsorted(starts, sampled, side="right")) - 1
        source = latest - (latest - position) % PERIOD
        if source < 0:
            raise MeasureError(f"the word at {edge * 1e9:.4g} ns starts before the source's first PRBS7 bit")
        delays.append(edge - starts[source])
    return max(delays) * 1e9


def latency_total(analog_ns, rtl_ns):
    """Pad to the registered output word: the analog part plus the RTL's cycles, in ns."""
    if rtl_ns is None:
        raise MeasureError("no RTL latency given")
    if not math.isfinite(rtl_ns) or rtl_ns < 0:
        raise MeasureError(f"RTL latency {rtl_ns} ns is not a finite, non-negative time")
    return analog_ns + rtl_ns


def both_crossings(time, values, hysteresis):
    """Zero crossings in either direction, in time order."""
    return np.sort(np.concatenate([
        crossings(time, values, 0.0, True, hysteresis),
        crossings(time, values, 0.0, False, hysteresis),
    ]))


def transitions(time, values, hysteresis):
    """Zero crossings in time order, with +1 for each rising one and -1 for each falling one."""
    rising = crossings(time, values, 0.0, True, hysteresis)
    falling = crossings(time, values, 0.0, False, hysteresis)
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(len(rising), dtype=int), -np.ones(len(falling), dtype=int)])
    order = np.argsort(times, kind="stable")
    return times[order], directions[order]


def swing_hysteresis(values):
    low, high = np.percentile(values, [5, 95])
    return SWING_HYSTERESIS * (high - low) / 2


def sampling_instants(time, clock, offset_ps=0.0, settle_ns=0.0):
    """Both zero crossings of a differential latch clock plus offset_ps, and a mask of the rising ones."""
    instants, directions = transitions(time, clock, CML_HYSTERESIS)
    instants = instants + offset_ps * 1e-12
    keep = (instants >= settle_ns * 1e-9) & (instants <= time[-1])
    return instants[keep], directions[keep] > 0


def decision_instants(time, rising_clock, falling_clock, offset_ps=0.0, settle_ns=0.0):
    """Decision instants of both samplers plus offset_ps, in time order, and a mask of the rising-edge sampler's.

    Each clock is a sampler's own decision waveform, oriented so that it crosses zero upwards
    where that sampler decides. Its downward crossings are left out.
    """
    instants, owners = [], []
    for clock, owner in ((rising_clock, True), (falling_clock, False)):
        found = crossings(time, clock, 0.0, True, CML_HYSTERESIS) + offset_ps * 1e-12
        instants.append(found)
        owners.append(np.full(len(found), owner))
    instants, owners = np.concatenate(instants), np.concatenate(owners)
    order = np.argsort(instants, kind="stable")
    instants, owners = instants[order], owners[order]
    keep = (instants >= settle_ns * 1e-9) & (instants <= time[-1])
    return instants[keep], owners[keep]


def eye_instants(table, clock, offset_ps=0.0, settle_ns=0.0):
    """Sampling instants of the eye: both crossings of the latch clock pair plus offset_ps."""
    return sampling_instants(table.time, table.differential(clock), offset_ps, settle_ns)[0]


@dataclass
class EyeResult:
    height_mv: float
    mean_mv: float
    samples: int
    rotation: int


def eye_opening(voltage, labels="prbs"):
    """Eye height of differential samples: lowest one minus highest zero, in mV.

    labels is "prbs" (expected bits of the best PRBS7 rotation of the samples), "sign",
    or a sequence of expected bits, one for each sample.
    """
    voltage = np.asarray(voltage, dtype=float)
    rotation = -1
    if isinstance(labels, str) and labels == "prbs":
        rotation = align_prbs(voltage > 0).rotation
        expected = expected_bit(rotation, np.arange(len(voltage)))
    elif isinstance(labels, str) and labels == "sign":
        expected = (voltage > 0).astype(int)
    elif isinstance(labels, str):
        raise MeasureError(f"eye labels {labels!r}: use prbs, sign or a list of bits")
    else:
        expected = np.asarray(labels, dtype=int)
        if len(expected) != len(voltage):
            raise MeasureError(f"{len(expected)} eye labels for {len(voltage)} samples")

    ones, zeros = voltage[expected == 1], voltage[expected == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError("the eye samples hold no ones or no zeros")
    height = (ones.min() - zeros.max()) * 1e3
    mean = (ones.mean() + zeros.mean()) / 2 * 1e3
    return EyeResult(float(height), float(mean), len(voltage), rotation)


def eye_height(table, pair=("eyep", "eyen"), clock=("clkp", "clkn"), offset_ps=0.0, settle_ns=0.0, labels="prbs"):
    """Eye height at the sampler input, sampled at both crossings of the latch clock pair plus offset_ps."""
    instants = eye_instants(table, clock, offset_ps, settle_ns)
    return eye_opening(np.interp(instants, table.time, table.differential(pair)), labels)


def eye_edges(time, voltage, instants, hysteresis=EDGE_HYSTERESIS, min_instants=MIN_EDGE_INSTANTS):
    """Time from each sampling instant back to the last eye edge and on to the next, in s.

    An eye edge is a zero crossing of the differential input in either direction, and an
    excursion that stays inside +/- hysteresis volts is not one. An instant without an
    edge before it or after it is skipped, and fewer than min_instants remaining is an
    error. Returns (left, right, mask of the instants kept).
    """
    if hysteresis < 0:
        raise MeasureError("the eye edge hysteresis must not be negative")
    instants = np.asarray(instants, dtype=float)
    edges = both_crossings(time, voltage, hysteresis)
    following = np.searchsorted(edges, instants, side="right")
    keep = (following > 0) & (following < len(edges))
    count = int(np.count_nonzero(keep))
    if count < min_instants:
        raise MeasureError(f"{count} eye instants have an edge on both sides, at least {min_instants} needed")
    following = following[keep]
    return instants[keep] - edges[following - 1], edges[following] - instants[keep], keep


@dataclass
class MarginResult:
    left_ps: float
    right_ps: float
    instants: int


def eye_margins(table, pair=("eyep", "eyen"), clock=("clkp", "clkn"), offset_ps=0.0, settle_ns=0.0,
                hysteresis=EDGE_HYSTERESIS, min_instants=MIN_EDGE_INSTANTS):
    """Least time from the eye's sampling instants back to the last eye edge and on to the next, in ps."""
    instants = eye_instants(table, clock, offset_ps, settle_ns)
    left, right, _ = eye_edges(table.time, table.differential(pair), instants, hysteresis, min_instants)
    return MarginResult(float(left.min() * 1e12), float(right.min() * 1e12), len(left))


@dataclass
class SamplerMargins:
    left_ps: float
    right_ps: float
    rising: MarginResult
    falling: MarginResult


def sampler_margins(time, voltage, instants, rising, hysteresis=EDGE_HYSTERESIS, min_instants=MIN_EDGE_INSTANTS):
    """Eye margins of each sampler apart (rising marks the rising-edge sampler's instants) and the worse of the two."""
    left, right, keep = eye_edges(time, voltage, instants, hysteresis, min_instants)
    rising = np.asarray(rising, dtype=bool)[keep]
    results = []
    for mask, name in ((rising, "rising"), (~rising, "falling")):
        count = int(np.count_nonzero(mask))
        if count < min_instants:
            raise MeasureError(f"{count} {name}-edge sampler instants have an eye edge on both sides, "
                               f"at least {min_instants} needed")
        results.append(MarginResult(float(left[mask].min() * 1e12), float(right[mask].min() * 1e12), count))
    return SamplerMargins(min(result.left_ps for result in results), min(result.right_ps for result in results),
                          *results)


@dataclass
class CentreResult:
    centre_ps: float
    rising_ps: float
    falling_ps: float


def eye_centre(time, voltage, instants, rising, hysteresis=EDGE_HYSTERESIS, min_instants=MIN_EDGE_INSTANTS):
    """Eye centre relative to the sampling instant, in ps, positive when the centre comes later.

    The instants of each clock direction (rising marks them) are taken apart, because each
    belongs to its own sampler. For each, the eye edges are the latest edge before and the
    earliest edge after its instants (eye_edges, least over the instants), and the centre
    lies midway between them: (right - left) / 2. centre_ps is the direction further off.
    """
    left, right, keep = eye_edges(time, voltage, instants, hysteresis, min_instants)
    rising = np.asarray(rising, dtype=bool)[keep]
    centres = []
    for mask, name in ((rising, "rising"), (~rising, "falling")):
        if np.count_nonzero(mask) < min_instants:
            raise MeasureError(f"{np.count_nonzero(mask)} {name} clock instants have an eye edge on both sides, "
                               f"at least {min_instants} needed")
        centres.append((right[mask].min() - left[mask].min()) / 2 * 1e12)
    worst = max(centres, key=abs)
    return CentreResult(float(worst), float(centres[0]), float(centres[1]))


def bit_grid(times, unit):
    """Bit index of each crossing on a grid of unit intervals placed at their mean phase, and that phase in s."""
    phase = np.angle(np.mean(np.exp(2j * np.pi * times / unit))) / (2 * np.pi) % 1.0
    index = np.round(times / unit - phase).astype(int)
    if np.any(np.diff(index) <= 0):
        clash = int(np.flatnonzero(np.diff(index) <= 0)[0])
        raise MeasureError(f"two crossings at {times[clash] * 1e9:.4g} and {times[clash + 1] * 1e9:.4g} ns "
                           f"fall in one bit")
    return index, phase * unit


@dataclass
class DelayResult:
    mean_ps: float
    rising_ps: float
    falling_ps: float
    least_ps: float
    greatest_ps: float
    pairs: int


def delay_result(delays, directions):
    delays = np.asarray(delays) * 1e12
    directions = np.asarray(directions)
    if not np.any(directions > 0) or not np.any(directions < 0):
        raise MeasureError("the paired crossings do not hold both directions")
    return DelayResult(float(delays.mean()), float(delays[directions > 0].mean()), float(delays[directions < 0].mean()),
                       float(delays.min()), float(delays.max()), len(delays))


def settled_transitions(time, values, settle_ns, name):
    keep = time >= settle_ns * 1e-9
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no {name} data after the settle time")
    times, directions = transitions(time, values, swing_hysteresis(values[keep]))
    keep = times >= settle_ns * 1e-9
    if np.count_nonzero(keep) < MIN_EDGE_INSTANTS:
        raise MeasureError(f"{np.count_nonzero(keep)} {name} crossings after the settle time, "
                           f"at least {MIN_EDGE_INSTANTS} needed")
    return times[keep], directions[keep]


def data_delay(time, reference, delayed, unit=UNIT_INTERVAL, window_ps=DATA_DELAY_PS, settle_ns=0.0):
    """Delay of a data waveform behind another that carries the same bits, from their zero crossings.

    Both waveforms are differential. Their crossings (SWING_HYSTERESIS) are placed on bit
    grids, and a bit shift pairs them only if every bit of the common span has the same
    transition (none, rising or falling) in both. Only the shifts that give a delay inside
    window_ps are tried, and exactly one must pair every crossing. The result holds the mean
    of the paired crossings' time differences, and their least and greatest.
    """
    low, high = window_ps
    if not low < high:
        raise MeasureError(f"the delay window {low:g} to {high:g} ps is empty")
    first, first_directions = settled_transitions(time, reference, settle_ns, "reference")
    second, second_directions = settled_transitions(time, delayed, settle_ns, "delayed")
    first_index, first_phase = bit_grid(first, unit)
    second_index, second_phase = bit_grid(second, unit)
    offset = second_phase - first_phase
    earlier = dict(zip(first_index.tolist(), first_directions.tolist()))
    later = dict(zip(second_index.tolist(), second_directions.tolist()))

    found = []
    for shift in range(math.ceil((low * 1e-12 - offset) / unit), math.floor((high * 1e-12 - offset) / unit) + 1):
        start = max(first_index[0], second_index[0] - shift)
        stop = min(first_index[-1], second_index[-1] - shift)
        span = range(start, stop + 1)
        if any(earlier.get(bit) != later.get(bit + shift) for bit in span):
            continue
        paired = [bit for bit in span if bit in earlier]
        if len(paired) >= MIN_EDGE_INSTANTS:
            found.append((shift, paired))

    if len(found) != 1:
        reason = "no shift" if not found else f"{len(found)} shifts"
        raise MeasureError(f"{reason} from {low:g} to {high:g} ps pairs every crossing of the two waveforms")
    shift, paired = found[0]
    where_first = dict(zip(first_index.tolist(), first))
    where_second = dict(zip(second_index.tolist(), second))
    delays = [where_second[bit + shift] - where_first[bit] for bit in paired]
    return delay_result(delays, [earlier[bit] for bit in paired])


def clock_delay(time, reference, delayed, window_ps=CLOCK_DELAY_PS, settle_ns=0.0):
    """Delay of a clock behind its source, from crossings of the same direction.

    Every crossing of reference after the settle time (SWING_HYSTERESIS) is paired with the
    one crossing of delayed in the same direction that falls window_ps after it, and none
    or two crossings in the window is an error. Reference crossings whose window runs past
    the table are skipped.
    """
    return delay_result(*paired_delays(time, reference, delayed, window_ps, settle_ns))


def decision_delay(time, pad, rising_clock, falling_clock, window_ps=CLOCK_DELAY_PS, settle_ns=0.0):
    """Delay from the clock pad to each sampler's decisions, from their upward crossings (decision_instants).

    The rising-edge sampler's decisions are paired with the pad's rising crossings and the
    falling-edge sampler's with its falling ones, each as clock_delay pairs them. The
    result's rising_ps and falling_ps belong to the two samplers.
    """
    rising, _ = paired_delays(time, pad, rising_clock, window_ps, settle_ns, only=1)
    falling, _ = paired_delays(time, -np.asarray(pad), falling_clock, window_ps, settle_ns, only=1)
    return delay_result(np.concatenate([rising, falling]),
                        np.concatenate([np.ones(len(rising), dtype=int), -np.ones(len(falling), dtype=int)]))


def paired_delays(time, reference, delayed, window_ps=CLOCK_DELAY_PS, settle_ns=0.0, only=None):
    """clock_delay's pairs as arrays of delays in s and of directions, from the reference crossings of direction
    only (1 or -1) alone when it is given."""
    low, high = window_ps
    if not low < high:
        raise MeasureError(f"the delay window {low:g} to {high:g} ps is empty")
    first, first_directions = settled_transitions(time, reference, settle_ns, "reference clock")
    second, second_directions = settled_transitions(time, delayed, 0.0, "delayed clock")

    delays, directions = [], []
    for instant, direction in zip(first, first_directions):
        if instant + high * 1e-12 > time[-1] or (only is not None and direction != only):
            continue
        match = second[(second_directions == direction) & (second >= instant + low * 1e-12)
                       & (second < instant + high * 1e-12)]
        if len(match) != 1:
            raise MeasureError(f"{len(match)} crossings of the delayed clock in the same direction from {low:g} to "
                               f"{high:g} ps after the reference crossing at {instant * 1e9:.4g} ns")
        delays.append(match[0] - instant)
        directions.append(direction)
    if len(delays) < MIN_EDGE_INSTANTS:
        raise MeasureError(f"{len(delays)} clock crossings paired, at least {MIN_EDGE_INSTANTS} needed")
    return np.array(delays), np.array(directions, dtype=int)


@dataclass
class ShiftedEye:
    height_mv: float
    delay_ps: float
    samples: int


def shifted_eye_height(time, early, late, instants, unit=UNIT_INTERVAL, window_ps=DATA_DELAY_PS, settle_ns=0.0,
                       labels="prbs"):
    """Eye height of an earlier point of the data path at the instants that sample a later point.

    The instants are moved back by the delay from early to late (data_delay, its mean), and
    early is sampled there with eye_opening's definition: lowest one minus highest zero.
    Stage 2's eye (early s2p - s2n, late the sampler input o4p - o4n, instants the
    sampler's) is measured this way on the transistors and on the model alike.
    """
    delay = data_delay(time, early, late, unit, window_ps, settle_ns)
    moved = np.asarray(instants, dtype=float) - delay.mean_ps * 1e-12
    moved = moved[moved >= time[0]]
    eye = eye_opening(np.interp(moved, time, early), labels)
    return ShiftedEye(eye.height_mv, delay.mean_ps, eye.samples)


def error_pct(model, transistor):
    """Model against transistors: |model - transistor| as a percentage of the transistor figure."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise MeasureError(f"model {model} or transistor {transistor} is not a finite number")
    if transistor <= 0:
        raise MeasureError(f"the transistor figure {transistor:g} is not positive, so no error can be stated against it")
    return abs(model - transistor) / transistor * 100


def sampling_error_ps(model_clock_delay_ps, clock, centre):
    """Model sampling instant against the transistor eye centre, both from the clock pad, in ps.

    The transistor eye centre lies clock delay plus eye centre after the clock pad's
    crossing, for each clock direction apart, and the worst direction is returned.
    """
    return max(abs(model_clock_delay_ps - (clock.rising_ps + centre.rising_ps)),
               abs(model_clock_delay_ps - (clock.falling_ps + centre.falling_ps)))


def integrator_start(table, pair, model_mv, tolerance_mv, hold_ns):
    """Integrator state P - N at the table's first instant, in mV.

    It must lie within tolerance_mv of model_mv there and again hold_ns later, because an
    .ic that reaches the node but not the charge shows the set value at the first instant alone.
    """
    if not math.isfinite(model_mv):
        raise MeasureError(f"model integrator state {model_mv} is not a finite number")
    time = table.time
    if not hold_ns > 0:
        raise MeasureError(f"the integrator's hold time {hold_ns:g} ns is not positive")
    if hold_ns * 1e-9 > time[-1] - time[0]:
        raise MeasureError(f"the table ends before {hold_ns:g} ns after its first instant")
    state = table.differential(pair) * 1e3
    for instant in (time[0], time[0] + hold_ns * 1e-9):
        value = float(np.interp(instant, time, state))
        if abs(value - model_mv) > tolerance_mv:
            raise MeasureError(f"the integrator is at {value:.3f} mV at {instant * 1e9:.3g} ns, "
                               f"{value - model_mv:+.3f} mV from the model's {model_mv:.3f} mV, "
                               f"outside +/- {tolerance_mv:g} mV")
    return float(state[0])


def mean_after(time, values, start):
    """Time-weighted mean of a sampled waveform from start to the end of the table."""
    if start >= time[-1]:
        raise MeasureError("no data after the settle time")
    keep = time > start
    times = np.concatenate([[start], time[keep]])
    series = np.concatenate([[np.interp(start, time, values)], values[keep]])
    return float(np.sum((series[1:] + series[:-1]) / 2 * np.diff(times)) / (times[-1] - times[0]))


def supply_power(table, current, voltage, settle_ns=0.0):
    """Mean power a supply source delivers, in W.

    current is the source's branch current column, which ngspice counts negative when
    the source delivers power. voltage is a column name or a number in volts.
    """
    if isinstance(voltage, str):
        volts = table.column(voltage)
    else:
        volts = np.full(len(table.time), float(voltage))
    power = mean_after(table.time, -table.column(current) * volts, settle_ns * 1e-9)
    if power <= 0:
        raise MeasureError(f"supply {current} delivers no power ({power * 1e3:.3g} mW): check the current's sign")
    return power


@dataclass
class EnergyResult:
    pj_per_bit: float
    total_mw: float
    tree_mw: float


def energy_per_bit(table, supplies, tree_supply, tree_copies=3, bit_rate=BIT_RATE, settle_ns=0.0):
    """Energy per bit in pJ with the measured tree counted 1 + tree_copies times.

    supplies and tree_supply are (current column, voltage column or value) pairs, and
    the supplies must not carry the measured tree's own current.
    """
    if tree_copies < 0:
        raise MeasureError("tree copies must not be negative")
    rest = sum(supply_power(table, current, voltage, settle_ns) for current, voltage in supplies)
    tree = supply_power(table, *tree_supply, settle_ns)
    total = rest + (1 + tree_copies) * tree
    return EnergyResult(total / bit_rate * 1e12, total * 1e3, tree * 1e3)


def figure_lines(figures):
    lines = []
    for name, value in figures:
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return lines


def supply_argument(text):
    current, separator, voltage = text.partition(":")
    if not separator or not current or not voltage:
        raise argparse.ArgumentTypeError(f"{text!r}: give CURRENT:VOLTAGE, for example i(vvcc):v(vcc) or i(vvdd):1.2")
    try:
        return current, float(voltage)
    except ValueError:
        return current, voltage


def names_argument(text):
    names = [name for name in text.split(",") if name]
    if not names:
        raise argparse.ArgumentTypeError("give a comma-separated list of column names")
    return names


def pair_argument(text):
    names = names_argument(text)
    if len(names) != 2:
        raise argparse.ArgumentTypeError(f"{text!r}: give two columns, P,N")
    return names


def window_argument(text):
    try:
        low, high = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: give MIN,MAX in ps") from None
    if not low < high:
        raise argparse.ArgumentTypeError(f"{text!r}: MIN must be below MAX")
    return low, high


def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m tools.lanemeasure",
        description="Measure the transistor lane from an ngspice wrdata table (wr_singlescale, wr_vecnames). "
                    "Column names may be given with or without v(...), and i(vname) matches vname#branch. "
                    "Figures are printed as 'name = number'. A table or bit comparison that cannot be read exits "
                    "with status 2 and prints nothing. Any other figure that cannot be measured is left out, with "
                    "its reason on stderr, so that its row fails while the others are still judged.",
    )
    result.add_argument("--data", required=True, metavar="FILE", help="table written by wrdata, time in the first column")
    result.add_argument("--vdd", type=float, default=1.2, metavar="VOLTS", help="CMOS supply in V, thresholds at half of it (default 1.2)")
    result.add_argument("--settle-ns", type=float, default=0.0, metavar="NS", help="samples before this time are skipped, ns (default 0)")

    bits = result.add_argument_group("bit comparison")
    bits.add_argument("--order", type=names_argument, required=True, metavar="NAMES",
                      help="2.5 Gb/s stream columns in merged order, bit 4k+i from the i-th (e.g. dd0,dd1,dd2,dd3)")
    bits.add_argument("--clock", default="ck25", metavar="NAME", help="converter clock column, sampled on its rising edges (default ck25)")
    bits.add_argument("--offset-ps", type=float, default=0.0, metavar="PS", help="sampling delay after each clock edge, ps (default 0)")

    words = result.add_argument_group("word comparison")
    words.add_argument("--tree-stream", default="dd0", metavar="NAME", help="stream column that feeds the transistor tree (default dd0)")
    words.add_argument("--word", type=names_argument, metavar="NAMES", default=[f"q{index}" for index in range(WORD_BITS)],
                       help="tree output columns, earliest bit first (default q0,...,q7)")
    words.add_argument("--word-clock", default="ck312", metavar="NAME", help="tree clock column, sampled on its rising edges (default ck312)")
    words.add_argument("--word-offset-ps", type=float, default=0.0, metavar="PS", help="sampling delay after each word clock edge, ps (default 0)")
    words.add_argument("--max-word-delay", type=int, default=4, metavar="WORDS",
                       help="words read this many whole words after the latest complete one are tried (default 4)")
    words.add_argument("--reset", default="rst_n", metavar="NAME", help="reset column, rising once (default rst_n)")
    words.add_argument("--release-edges", type=int, default=RELEASE_EDGES, metavar="EDGES",
                       help="the tree's first word starts this many stream samples after the sample at the first "
                            f"converter clock edge that follows the reset rise (default {RELEASE_EDGES})")
    words.add_argument("--release-on", choices=["rising", "falling"], default="rising",
                       help="direction of the converter clock edge that the release is counted from (default rising)")

    eye = result.add_argument_group("eye at the sampler input")
    eye.add_argument("--eye", type=pair_argument, default=["eyep", "eyen"], metavar="P,N", help="sampler input pair (default eyep,eyen)")
    eye.add_argument("--eye-clock", type=pair_argument, default=["clkp", "clkn"], metavar="P,N",
                     help="pair whose crossings are the sampling instants, the latch's decision node (default clkp,clkn)")
    eye.add_argument("--eye-clock-falling", type=pair_argument, metavar="P,N",
                     help="the falling-edge sampler's decision pair; when it is given, each sampler decides where its "
                          "own pair crosses upwards, and --eye-clock is the rising-edge sampler's pair")
    eye.add_argument("--eye-offset-ps", type=float, default=0.0, metavar="PS", help="sampling delay after each clock crossing, ps (default 0)")
    eye.add_argument("--eye-hysteresis-mv", type=float, default=EDGE_HYSTERESIS * 1e3, metavar="MV",
                     help="eye excursions within this of zero are not edges when timing the sampling instant "
                          f"against the eye, mV (default {EDGE_HYSTERESIS * 1e3:g})")
    eye.add_argument("--eye-labels", choices=["prbs", "sign"], default="prbs",
                     help="label samples by the aligned PRBS7 bit (default) or by their sign")

    delays = result.add_argument_group("delays and stage 2, each measured only when its pair is given")
    delays.add_argument("--pad", type=pair_argument, metavar="P,N", help="data pad pair, for data_delay_ps to the sampler input (e.g. padp,padn)")
    delays.add_argument("--clock-pad", type=pair_argument, metavar="P,N",
                        help="clock pad pair, for decision_delay_ps to the --eye-clock pair and clock_delay_ps (e.g. ckp,ckn)")
    delays.add_argument("--clock-delay-to", type=pair_argument, metavar="P,N",
                        help="latch clock pair that clock_delay_ps is measured to (default the --eye-clock pair)")
    delays.add_argument("--stage2", type=pair_argument, metavar="P,N", help="stage 2 output pair, for stage2_eye_mv (e.g. s2p,s2n)")
    delays.add_argument("--data-delay-range-ps", type=window_argument, default=DATA_DELAY_PS, metavar="MIN,MAX",
                        help="data delays tried, pad to sampler input and stage 2 to sampler input, ps "
                             f"(default {DATA_DELAY_PS[0]:g},{DATA_DELAY_PS[1]:g})")
    delays.add_argument("--clock-delay-range-ps", type=window_argument, default=CLOCK_DELAY_PS, metavar="MIN,MAX",
                        help=f"clock delays tried, ps (default {CLOCK_DELAY_PS[0]:g},{CLOCK_DELAY_PS[1]:g})")

    model = result.add_argument_group("model against transistors, each printed only when the model figure is given")
    model.add_argument("--model-eye-mv", type=float, metavar="MV", help="model eye height at the sampler input, for eye_height_error_pct")
    model.add_argument("--model-stage2-eye-mv", type=float, metavar="MV", help="model eye height at stage 2, for stage2_eye_error_pct")
    model.add_argument("--model-data-delay-ps", type=float, metavar="PS", help="model data delay, for data_delay_error_ps")
    model.add_argument("--model-clock-delay-ps", type=float, metavar="PS",
                       help="model clock delay from the clock pad to the --clock-delay-to pair, for clock_delay_error_ps")
    model.add_argument("--model-sampling-ps", type=float, metavar="PS",
                       help="model sampling instant after the clock pad's crossing, for sampling_error_ps")

    energy = result.add_argument_group("energy")
    energy.add_argument("--supply", type=supply_argument, action="append", required=True, metavar="CURRENT:VOLTAGE",
                        help="supply source current column and its voltage (a column or volts), repeated for each supply "
                             "(e.g. i(vvcc):v(vcc)); never the measured tree's own supply")
    energy.add_argument("--tree-supply", type=supply_argument, required=True, metavar="CURRENT:VOLTAGE",
                        help="the same for the measured tree's own supply (e.g. i(vvddt):1.2)")
    energy.add_argument("--tree-copies", type=int, default=3, metavar="COUNT", help="trees counted at the measured tree's power besides it (default 3)")
    energy.add_argument("--bit-rate-gbps", type=float, default=BIT_RATE * 1e-9, metavar="GBPS", help="line rate, Gb/s (default 10)")

    latency = result.add_argument_group("latency")
    latency.add_argument("--first-bit-ns", type=float, default=LEAD_IN * 1e9, metavar="NS",
                         help="start of the source's first PRBS7 bit, ns (default 2); later bits follow at the line rate")
    latency.add_argument("--rtl-latency-ns", type=float, metavar="NS",
                         help="RTL cycles from the clk312 edge that registers d to the output word, ns; latency_ns needs it")
    return result


class Figures:
    def __init__(self):
        self.values = []
        self.missing = []

    def attempt(self, names, work, pick):
        """Run work and keep pick(result) under names, or note the names with the reason. Returns the result or None."""
        try:
            result = work()
            values = pick(result)
        except MeasureError as error:
            self.missing.append((names, str(error)))
            return None
        self.values += list(zip(names, values))
        return result


def need(result, what):
    if result is None:
        raise MeasureError(f"{what} is missing")
    return result


def measure(args):
    """Figures of a lane table; a MeasureError means that none could be measured."""
    table = read_table(args.data)
    time = table.time
    bits = compare_bits(table, args.order, args.clock, args.vdd, args.offset_ps, args.settle_ns)
    figures = Figures()
    figures.values += [("bit_errors", bits.bit_errors), ("bits_compared", bits.bits_compared),
                       ("bit_rotation", bits.rotation), ("bit_errors_inverted", bits.inverted_errors)]
    bit_rate = args.bit_rate_gbps * 1e9
    hysteresis = args.eye_hysteresis_mv * 1e-3

    # tree words and latency
    words = figures.attempt(
        ["word_errors", "word_bits_compared", "word_delay_words", "release_margin_ps"],
        lambda: compare_words(table, bits, args.tree_stream, args.word, args.word_clock, args.vdd, args.word_offset_ps,
                              args.settle_ns, args.max_word_delay, args.reset, release_edges=args.release_edges,
                              release_on=args.release_on),
        lambda result: (result.word_errors, result.word_bits_compared, result.delay_words, result.release_margin_ps))
    count = max(math.ceil((time[-1] - args.first_bit_ns * 1e-9) * bit_rate) + 1, 1)
    starts = args.first_bit_ns * 1e-9 + np.arange(count) / bit_rate
    analog = figures.attempt(["latency_analog_ns"],
                             lambda: latency_analog(bits, need(words, "the word comparison"), starts),
                             lambda value: (value,))
    figures.attempt(["latency_ns"],
                    lambda: latency_total(need(analog, "the analog part of the latency"), args.rtl_latency_ns),
                    lambda value: (value,))

    # eye at the sampler input
    def sampled():
        if args.eye_clock_falling:
            return decision_instants(time, table.differential(args.eye_clock),
                                     table.differential(args.eye_clock_falling), args.eye_offset_ps, args.settle_ns)
        return sampling_instants(time, table.differential(args.eye_clock), args.eye_offset_ps, args.settle_ns)

    eye = figures.attempt(["eye_height_mv", "eye_mean_mv", "eye_samples"],
                          lambda: eye_opening(np.interp(sampled()[0], time, table.differential(args.eye)),
                                              args.eye_labels),
                          lambda result: (result.height_mv, result.mean_mv, result.samples))
    if args.eye_clock_falling:
        figures.attempt(["eye_left_ps", "eye_right_ps", "eye_left_rising_ps", "eye_right_rising_ps",
                         "eye_left_falling_ps", "eye_right_falling_ps"],
                        lambda: sampler_margins(time, table.differential(args.eye), *sampled(), hysteresis),
                        lambda result: (result.left_ps, result.right_ps, result.rising.left_ps, result.rising.right_ps,
                                        result.falling.left_ps, result.falling.right_ps))
    else:
        figures.attempt(["eye_left_ps", "eye_right_ps"],
                        lambda: eye_margins(table, args.eye, args.eye_clock, args.eye_offset_ps, args.settle_ns,
                                            hysteresis),
                        lambda result: (result.left_ps, result.right_ps))
    centre = figures.attempt(
        ["eye_centre_ps", "eye_centre_rising_ps", "eye_centre_falling_ps"],
        lambda: eye_centre(time, table.differential(args.eye), *sampled(), hysteresis),
        lambda result: (result.centre_ps, result.rising_ps, result.falling_ps))

    # delays and stage 2
    data = clock = stage2 = None
    if args.pad:
        data = figures.attempt(
            ["data_delay_ps", "data_delay_least_ps", "data_delay_greatest_ps"],
            lambda: data_delay(time, table.differential(args.pad), table.differential(args.eye), 1 / bit_rate,
                               args.data_delay_range_ps, args.settle_ns),
            lambda result: (result.mean_ps, result.least_ps, result.greatest_ps))
    latch = None
    if args.clock_pad:
        if args.eye_clock_falling:
            clock = figures.attempt(
                ["decision_delay_ps", "decision_delay_rising_ps", "decision_delay_falling_ps"],
                lambda: decision_delay(time, table.differential(args.clock_pad), table.differential(args.eye_clock),
                                       table.differential(args.eye_clock_falling), args.clock_delay_range_ps,
                                       args.settle_ns),
                lambda result: (result.mean_ps, result.rising_ps, result.falling_ps))
        else:
            clock = figures.attempt(
                ["decision_delay_ps"],
                lambda: clock_delay(time, table.differential(args.clock_pad), table.differential(args.eye_clock),
                                    args.clock_delay_range_ps, args.settle_ns),
                lambda result: (result.mean_ps,))
        latch = figures.attempt(
            ["clock_delay_ps", "clock_delay_least_ps", "clock_delay_greatest_ps"],
            lambda: clock_delay(time, table.differential(args.clock_pad),
                                table.differential(args.clock_delay_to or args.eye_clock),
                                args.clock_delay_range_ps, args.settle_ns),
            lambda result: (result.mean_ps, result.least_ps, result.greatest_ps))
    if args.stage2:
        stage2 = figures.attempt(
            ["stage2_eye_mv", "stage2_delay_ps"],
            lambda: shifted_eye_height(time, table.differential(args.stage2), table.differential(args.eye),
                                       sampled()[0], 1 / bit_rate, args.data_delay_range_ps, args.settle_ns,
                                       args.eye_labels),
            lambda result: (result.height_mv, result.delay_ps))

    # model against transistors
    if args.model_eye_mv is not None:
        figures.attempt(["eye_height_error_pct"],
                        lambda: error_pct(args.model_eye_mv, need(eye, "the transistor eye height").height_mv),
                        lambda value: (value,))
    if args.model_stage2_eye_mv is not None:
        figures.attempt(["stage2_eye_error_pct"],
                        lambda: error_pct(args.model_stage2_eye_mv, need(stage2, "the transistor stage-2 eye (--stage2)").height_mv),
                        lambda value: (value,))
    if args.model_data_delay_ps is not None:
        figures.attempt(["data_delay_error_ps"],
                        lambda: abs(args.model_data_delay_ps - need(data, "the transistor data delay (--pad)").mean_ps),
                        lambda value: (value,))
    if args.model_clock_delay_ps is not None:
        figures.attempt(["clock_delay_error_ps"],
                        lambda: abs(args.model_clock_delay_ps - need(latch, "the transistor clock delay (--clock-pad)").mean_ps),
                        lambda value: (value,))
    if args.model_sampling_ps is not None:
        figures.attempt(["sampling_error_ps"],
                        lambda: sampling_error_ps(args.model_sampling_ps, need(clock, "the transistor decision delay (--clock-pad)"),
                                                  need(centre, "the transistor eye centre")),
                        lambda value: (value,))

    # energy
    figures.attempt(["energy_pj_per_bit", "power_total_mw", "power_tree_mw"],
                    lambda: energy_per_bit(table, args.supply, args.tree_supply, args.tree_copies, bit_rate, args.settle_ns),
                    lambda result: (result.pj_per_bit, result.total_mw, result.tree_mw))
    return figures


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = measure(args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(figure_lines(figures.values)), flush=True)
    for names, reason in figures.missing:
        print(f"not measured: {', '.join(names)}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
        """Values of one column, found by its exact or its normalised name."""
        if name in self.names:
            return self.data[:, self.names.index(name)]
        keys = [normalise(entry) for entry in self.names]
        key = normalise(name)
        if keys.count(key) == 1:
            return self.data[:, keys.index(key)]
        if keys.count(key) > 1:
            raise MeasureError(f"{self.path}: column {name!r} matches more than one column")
        raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")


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
    """Raise an error that names the first row that numpy could not read."""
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


def compare_bits(table, order, clock="ck25", vdd=1.2, offset_ps=0.0, settle_ns=0.0):
    """Sample the 2.5 Gb/s streams, merge them in order and align the result once to PRBS7.

    Bit 4k+i of the merged stream is the k-th sample of the i-th stream in order.
    """
    if len(set(order)) != len(order):
        raise MeasureError(f"stream order {','.join(order)} repeats a stream")
    threshold = vdd / 2
    edges = crossings(table.time, table.column(clock), threshold, True, CMOS_HYSTERESIS * vdd)
    instants = edges + offset_ps * 1e-12
    instants = instants[in_window(table, instants, settle_ns)]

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
    )


@dataclass
class WordResult:
    word_errors: int
    word_bits_compared: int
    delay_bits: int
    lane: int
    edges: np.ndarray
    last_index: np.ndarray


def compare_words(table, bits, stream, outputs=tuple(f"q{index}" for index in range(WORD_BITS)), clock="ck312",
                  vdd=1.2, offset_ps=0.0, settle_ns=0.0, max_word_delay=4):
    """Compare the tree's words with its input stream as predicted from the PRBS7 alignment.

    outputs lists the tree outputs from the earliest bit to the latest. The word at a
    ck312 edge ends delay_bits stream samples before the last stream sample at or before
    that edge, and delay_bits is searched over +/- max_word_delay whole words.
    """
    if stream not in bits.order:
        raise MeasureError(f"tree stream {stream!r} is not in the stream order {','.join(bits.order)}")
    if len(outputs) != WORD_BITS:
        raise MeasureError(f"a tree word has {WORD_BITS} outputs, {len(outputs)} given")
    if max_word_delay < 0:
        raise MeasureError("the word delay range must not be negative")
    lane = bits.order.index(stream)
    count = len(bits.order)

    threshold = vdd / 2
    edges = crossings(table.time, table.column(clock), threshold, True, CMOS_HYSTERESIS * vdd)
    edges = edges[in_window(table, edges + offset_ps * 1e-12, settle_ns)]
    if len(bits.instants) < 2 or len(edges) == 0:
        raise MeasureError(f"no {clock} edge inside the stream samples")

    # Count stream samples from the mean phase of the ck312 edges, not edge by edge,
    # because an edge within a few ps of a sample instant would otherwise slip a bit.
    period = (bits.instants[-1] - bits.instants[0]) / (len(bits.instants) - 1)
    position = (edges - bits.instants[0]) / period
    phase = np.angle(np.mean(np.exp(2j * np.pi * position))) / (2 * np.pi) % 1.0
    last_index = np.round(position - phase).astype(int)
    edges, last_index = edges[last_index >= 0], last_index[last_index >= 0]
    if len(edges) == 0:
        raise MeasureError(f"no {clock} edge after the first stream sample")

    words = np.array([sample(table, name, edges + offset_ps * 1e-12) > threshold for name in outputs], dtype=int).T

    best = None
    span = max_word_delay * WORD_BITS
    for delay in range(-span, span + 1):
        first = last_index - delay - (WORD_BITS - 1)
        stream_index = first[:, None] + np.arange(WORD_BITS)[None, :]
        predicted = expected_bit(bits.rotation, count * stream_index + lane)
        errors = int(np.count_nonzero(predicted != words))
        if best is None or errors < best[0]:
            best = (errors, delay)

    errors, delay = best
    return WordResult(errors, words.size, delay, lane, edges, last_index)


def both_crossings(time, values, hysteresis):
    """Zero crossings in either direction, in time order."""
    return np.sort(np.concatenate([
        crossings(time, values, 0.0, True, hysteresis),
        crossings(time, values, 0.0, False, hysteresis),
    ]))


def eye_instants(table, clock, offset_ps=0.0, settle_ns=0.0):
    """Sampling instants of the eye: both crossings of the latch clock pair plus offset_ps."""
    drive = table.column(clock[0]) - table.column(clock[1])
    instants = both_crossings(table.time, drive, CML_HYSTERESIS) + offset_ps * 1e-12
    return instants[in_window(table, instants, settle_ns)]


@dataclass
class EyeResult:
    height_mv: float
    mean_mv: float
    samples: int
    rotation: int


def eye_height(table, pair=("eyep", "eyen"), clock=("clkp", "clkn"), offset_ps=0.0, settle_ns=0.0, labels="prbs"):
    """Eye height at the sampler input: lowest one minus highest zero, in mV.

    The differential input is sampled at both crossings of the latch clock pair plus
    offset_ps. labels is "prbs" (expected bits of the best PRBS7 rotation of the
    samples), "sign", or a sequence of expected bits, one for each sample.
    """
    instants = eye_instants(table, clock, offset_ps, settle_ns)
    voltage = sample(table, pair[0], instants) - sample(table, pair[1], instants)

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


@dataclass
class MarginResult:
    left_ps: float
    right_ps: float
    instants: int


def eye_margins(table, pair=("eyep", "eyen"), clock=("clkp", "clkn"), offset_ps=0.0, settle_ns=0.0,
                hysteresis=EDGE_HYSTERESIS, min_instants=MIN_EDGE_INSTANTS):
    """Least time from the eye's sampling instants back to the last eye edge and on to the next, in ps.

    The instants are those of eye_height. An eye edge is a zero crossing of the
    differential input in either direction, and an excursion that stays inside
    +/- hysteresis volts is not one. An instant without an edge before it or after it
    in the table is skipped, and fewer than min_instants remaining is an error.
    """
    if hysteresis < 0:
        raise MeasureError("the eye edge hysteresis must not be negative")
    instants = eye_instants(table, clock, offset_ps, settle_ns)
    voltage = table.column(pair[0]) - table.column(pair[1])
    edges = both_crossings(table.time, voltage, hysteresis)

    following = np.searchsorted(edges, instants, side="right")
    keep = (following > 0) & (following < len(edges))
    count = int(np.count_nonzero(keep))
    if count < min_instants:
        raise MeasureError(f"{count} eye instants have an edge on both sides, at least {min_instants} needed")
    instants, following = instants[keep], following[keep]
    left = instants - edges[following - 1]
    right = edges[following] - instants
    return MarginResult(float(left.min() * 1e12), float(right.min() * 1e12), count)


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


def latency_analog(bits, words, starts):
    """Time from the source start of each word's first bit to its ck312 edge, in ns (the worst word).

    starts holds the start time of each source bit, the source sending prbs7() from
    its first bit on. Each stream bit is matched to the latest source bit of the same
    PRBS7 position that started before the bit was sampled.
    """
    starts = np.asarray(starts, dtype=float)
    instants = bits.instants
    if len(instants) < 2:
        raise MeasureError("too few stream samples to time the words")
    period = (instants[-1] - instants[0]) / (len(instants) - 1)

    delays = []
    for edge, last in zip(words.edges, words.last_index):
        first = int(last) - words.delay_bits - (WORD_BITS - 1)
        sampled = instants[first] if 0 <= first < len(instants) else instants[0] + first * period
        position = (bits.rotation + len(bits.order) * first + words.lane) % PERIOD
        latest = int(np.searchsorted(starts, sampled, side="right")) - 1
        source = latest - (latest - position) % PERIOD
        if source < 0:
            raise MeasureError(f"the word at {edge * 1e9:.4g} ns starts before the source's first PRBS7 bit")
        delays.append(edge - starts[source])
    return max(delays) * 1e9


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


def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m tools.lanemeasure",
        description="Measure the transistor lane from an ngspice wrdata table (wr_singlescale, wr_vecnames). "
                    "Column names may be given with or without v(...), and i(vname) matches vname#branch. "
                    "Figures are printed as 'name = number'. Any input problem exits with status 2.",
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
    words.add_argument("--max-word-delay", type=int, default=4, metavar="WORDS", help="word delay search range, +/- whole words (default 4)")

    eye = result.add_argument_group("eye height")
    eye.add_argument("--eye", type=names_argument, default=["eyep", "eyen"], metavar="P,N", help="sampler input pair (default eyep,eyen)")
    eye.add_argument("--eye-clock", type=names_argument, default=["clkp", "clkn"], metavar="P,N", help="latch clock pair (default clkp,clkn)")
    eye.add_argument("--eye-offset-ps", type=float, default=0.0, metavar="PS", help="sampling delay after each clock crossing, ps (default 0)")
    eye.add_argument("--eye-hysteresis-mv", type=float, default=EDGE_HYSTERESIS * 1e3, metavar="MV",
                     help="eye excursions within this of zero are not edges when timing the sampling instant "
                          f"against the eye, mV (default {EDGE_HYSTERESIS * 1e3:g})")
    eye.add_argument("--eye-labels", choices=["prbs", "sign"], default="prbs",
                     help="label samples by the aligned PRBS7 bit (default) or by their sign")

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
    return result


def measure(args):
    table = read_table(args.data)
    if len(args.eye) != 2 or len(args.eye_clock) != 2:
        raise MeasureError("--eye and --eye-clock each take two columns")

    bits = compare_bits(table, args.order, args.clock, args.vdd, args.offset_ps, args.settle_ns)
    words = compare_words(table, bits, args.tree_stream, args.word, args.word_clock, args.vdd,
                          args.word_offset_ps, args.settle_ns, args.max_word_delay)
    eye = eye_height(table, args.eye, args.eye_clock, args.eye_offset_ps, args.settle_ns, args.eye_labels)
    margins = eye_margins(table, args.eye, args.eye_clock, args.eye_offset_ps, args.settle_ns,
                          args.eye_hysteresis_mv * 1e-3)
    bit_rate = args.bit_rate_gbps * 1e9
    energy = energy_per_bit(table, args.supply, args.tree_supply, args.tree_copies, bit_rate, args.settle_ns)
    count = math.ceil((table.time[-1] - args.first_bit_ns * 1e-9) * bit_rate) + 1
    starts = args.first_bit_ns * 1e-9 + np.arange(max(count, 1)) / bit_rate
    latency = latency_analog(bits, words, starts)

    return [
        ("bit_errors", bits.bit_errors),
        ("bits_compared", bits.bits_compared),
        ("word_errors", words.word_errors),
        ("word_bits_compared", words.word_bits_compared),
        ("eye_height_mv", eye.height_mv),
        ("energy_pj_per_bit", energy.pj_per_bit),
        ("latency_analog_ns", latency),
        ("bit_rotation", bits.rotation),
        ("bit_errors_inverted", bits.inverted_errors),
        ("word_delay_bits", words.delay_bits),
        ("eye_mean_mv", eye.mean_mv),
        ("eye_samples", eye.samples),
        ("eye_left_ps", margins.left_ps),
        ("eye_right_ps", margins.right_ps),
        ("power_total_mw", energy.total_mw),
        ("power_tree_mw", energy.tree_mw),
    ]


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = measure(args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

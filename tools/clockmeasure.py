import argparse
import sys
from dataclasses import dataclass

import numpy as np

from tools.lanemeasure import (
    CML_HYSTERESIS, CMOS_HYSTERESIS, WORD_BITS, Figures, MeasureError, Table, both_crossings, compare_bits,
    compare_words, crossings, expected_bit, eye_margins, figure_lines, names_argument, need, pair_argument, read_table,
    sample,
)

# the restorer of the clock converter needs about 2.3 ns from a clock start to settle ck25's duty
STREAM_SETTLE_NS = 3.0
# the lane reads its first words 5.8 ns after the rst_n rise
WORD_WAIT_NS = 5.8
BIAS_TOLERANCE = 0.01


@dataclass
class Windows:
    first_edge: float
    stop: float
    restart: float
    last_edge: float
    half_period: float
    settle: float
    guard: float

    @property
    def start(self):
        return self.settle, self.first_edge

    @property
    def still(self):
        return self.stop + self.guard, self.restart

    @property
    def lost_periods(self):
        """Whole clock periods missed while the clock was still."""
        missed = round((self.restart - self.stop) / self.half_period) - 1
        if missed % 2:
            raise MeasureError(f"the clock misses {missed} edges while still, so it stops in mid-period")
        return missed // 2


def clock_windows(table, pad, settle_ns, guard_ns, min_still_ns):
    """The clock's first edge, its last edge before the one still period and its first edge after it.

    Edges are the zero crossings of the pad clock pair in either direction. A gap longer than
    min_still_ns between two of them is a still period, and exactly one must follow the first edge.
    """
    edges = both_crossings(table.time, table.differential(pad), CML_HYSTERESIS)
    if len(edges) < 4:
        raise MeasureError(f"the pad clock has {len(edges)} edges, so it neither runs nor stops")
    settle, guard = settle_ns * 1e-9, guard_ns * 1e-9
    if edges[0] <= settle:
        raise MeasureError(f"the pad clock's first edge at {edges[0] * 1e9:.4g} ns comes before the supplies' "
                           f"settling at {settle_ns:g} ns")
    spacing = np.diff(edges)
    gaps = np.flatnonzero(spacing > min_still_ns * 1e-9)
    if len(gaps) != 1:
        raise MeasureError(f"the pad clock stops {len(gaps)} times for over {min_still_ns:g} ns, once expected")
    stop, restart = edges[gaps[0]], edges[gaps[0] + 1]
    if stop + guard >= restart:
        raise MeasureError(f"the still period from {stop * 1e9:.4g} to {restart * 1e9:.4g} ns is shorter than its guard")
    half_period = float(np.median(np.delete(spacing, gaps)))
    return Windows(float(edges[0]), float(stop), float(restart), float(edges[-1]), half_period, settle, guard)


def settled_at(table, name, moment, tolerance=BIAS_TOLERANCE):
    """Time from which name stays within tolerance of its value at moment, up to moment."""
    keep = table.time <= moment
    values = table.column(name)[keep]
    if values.size < 2:
        raise MeasureError(f"no {name} sample before {moment * 1e9:.4g} ns")
    final = values[-1]
    outside = np.flatnonzero(np.abs(values - final) > tolerance * abs(final))
    return float(table.time[keep][outside[-1] + 1]) if outside.size else float(table.time[0])


def count_edges(table, name, vdd, window):
    """Rising and falling crossings of vdd/2 inside window (start included, end excluded)."""
    values = table.column(name)
    band = CMOS_HYSTERESIS * vdd
    edges = np.concatenate([crossings(table.time, values, vdd / 2, True, band),
                            crossings(table.time, values, vdd / 2, False, band)])
    start, stop = window
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def swing_mv(table, name, window):
    start, stop = window
    values = table.column(name)[(table.time >= start) & (table.time < stop)]
    if values.size == 0:
        raise MeasureError(f"no {name} sample from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return float(np.ptp(values)) * 1e3


def before(table, moment):
    keep = table.time <= moment
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{table.path}: no rows before {moment * 1e9:.4g} ns")
    return Table(table.path, table.names, table.data[keep])


def joined(first, second, offset_ns):
    """One table of two runs, the second of which starts offset_ns into the first and goes on from its end."""
    if first.names != second.names:
        raise MeasureError(f"{second.path} has other columns than {first.path}")
    data = second.data.copy()
    data[:, 0] += offset_ns * 1e-9
    if abs(data[0, 0] - first.time[-1]) > 1e-15:
        raise MeasureError(f"{second.path} starts at {data[0, 0] * 1e9:.6g} ns, where {first.path} ends at "
                           f"{first.time[-1] * 1e9:.6g} ns")
    return Table(second.path, first.names, np.vstack([first.data, data[1:]]))


def grid_index(bits, instants):
    """Stream sample index of each instant on the sampling grid of bits, extended across the still period."""
    count = len(bits.instants)
    period = (bits.instants[-1] - bits.instants[0]) / (count - 1)
    index = np.round((np.asarray(instants) - bits.instants[0]) / period).astype(int)
    if np.any(np.diff(index) <= 0):
        raise MeasureError("two stream samples after the restart fall on one sample of the grid")
    return index


@dataclass
class StreamCheck:
    errors: int
    bits: int


def restart_streams(table, bits, vdd, offset_ps, settle):
    """Stream samples after settle against PRBS7 at the order and rotation found before the still period.

    The streams are sampled offset_ps after each rising clock edge, as compare_bits does, and each
    sample takes its place on the grid of the samples before the stop, so the bits that passed while
    the clock was still move the PRBS7 position by exactly their number.
    """
    edges = crossings(table.time, table.column(bits.clock), vdd / 2, True, CMOS_HYSTERESIS * vdd)
    instants = edges + offset_ps * 1e-12
    instants = instants[(instants >= settle) & (instants <= table.time[-1])]
    if len(instants) < 2:
        raise MeasureError(f"{len(instants)} {bits.clock} edges after {settle * 1e9:.4g} ns")
    index = grid_index(bits, instants)
    count = len(bits.order)
    errors = 0
    for lane, name in enumerate(bits.order):
        taken = (sample(table, name, instants) > vdd / 2).astype(int)
        errors += int(np.count_nonzero(taken != expected_bit(bits.rotation, count * index + lane)))
    return StreamCheck(errors, count * len(instants))


def word_lag(bits, words, offset_ps):
    """Time from the first sample of a word to its reading, the median over the words."""
    count = len(bits.instants)
    period = (bits.instants[-1] - bits.instants[0]) / (count - 1)
    first = bits.instants[0] + np.asarray(words.first_index) * period
    return float(np.median(words.edges + offset_ps * 1e-12 - first))


def start_edges(table, args, windows):
    settled = settled_at(table, args.bias, windows.first_edge)
    if settled > windows.settle:
        raise MeasureError(f"{args.bias} settles at {settled * 1e9:.4g} ns, after the start window opens at "
                           f"{args.settle_ns:g} ns")
    return (settled * 1e9, count_edges(table, "ck25", args.vdd, windows.start),
            count_edges(table, "ck312", args.vdd, windows.start), swing_mv(table, "ck25", windows.start))


def still_edges(table, args, windows):
    return (count_edges(table, "ck25", args.vdd, windows.still), count_edges(table, "ck312", args.vdd, windows.still),
            swing_mv(table, "ck25", windows.still))


def start_words(table, args, windows):
    running = before(table, windows.stop)
    settle = windows.first_edge + args.stream_settle_ns * 1e-9
    bits = compare_bits(running, args.order, "ck25", args.vdd, args.offset_ps, settle * 1e9)
    rises = crossings(table.time, table.column(args.reset), args.vdd / 2, True, CMOS_HYSTERESIS * args.vdd)
    if len(rises) != 1:
        raise MeasureError(f"{args.reset} rises {len(rises)} times, one release expected")
    words = compare_words(running, bits, args.tree_stream, args.word, "ck312", args.vdd, args.word_offset_ps,
                          (rises[0] + args.word_wait_ns * 1e-9) * 1e9, args.max_word_delay, args.reset,
                          release_edges=args.release_edges, release_on=args.release_on)
    return bits, words


def restart_words(table, args, windows, bits, words):
    # The streams keep their place on the sampling grid, because the data ran on while div2 held its state. The
    # tree counted no edge while the clock was still, so its word boundary moves on the grid by the ck25 periods
    # missed, and the first words after the restart, which hold samples from before the stop, are not compared.
    lost = windows.lost_periods
    if lost % 2:
        raise MeasureError(f"the clock misses {lost} periods while still, and div2 then restarts in its other phase")
    ended = before(table, windows.last_edge)
    settle = windows.restart + args.stream_settle_ns * 1e-9
    streams = restart_streams(ended, bits, args.vdd, args.offset_ps, settle)
    lag = word_lag(bits, words, args.word_offset_ps)
    after = compare_words(ended, bits, args.tree_stream, args.word, "ck312", args.vdd, args.word_offset_ps,
                          (settle + lag) * 1e9, args.max_word_delay, args.reset,
                          release_edges=args.release_edges + (lost // 2) % WORD_BITS, release_on=args.release_on)
    return streams, after


def measure(table, args):
    """Figures of a clock bench table; a MeasureError means that none could be measured."""
    windows = clock_windows(table, args.clock_pad, args.settle_ns, args.guard_ns, args.min_still_ns)
    figures = Figures()
    figures.values += [("clock_first_edge_ns", windows.first_edge * 1e9), ("clock_stop_ns", windows.stop * 1e9),
                       ("clock_restart_ns", windows.restart * 1e9)]
    figures.attempt(["lost_periods"], lambda: windows.lost_periods, lambda value: (value,))

    # edges while the clock is still
    figures.attempt(["bias_settled_ns", "start_ck25_edges", "start_ck312_edges", "start_ck25_swing_mv"],
                    lambda: start_edges(table, args, windows), lambda values: values)
    figures.attempt(["still_ck25_edges", "still_ck312_edges", "still_ck25_swing_mv"],
                    lambda: still_edges(table, args, windows), lambda values: values)

    # streams and words after the start and after the restart
    started = figures.attempt(
        ["start_bit_errors", "start_bits_checked", "start_word_errors", "start_words_checked", "start_word_delay",
         "release_margin_ps"],
        lambda: start_words(table, args, windows),
        lambda result: (result[0].bit_errors, result[0].bits_compared, result[1].word_errors,
                        result[1].word_bits_compared // WORD_BITS, result[1].delay_words, result[1].release_margin_ps))
    figures.attempt(
        ["restart_bit_errors", "restart_bits_checked", "restart_word_errors", "restart_words_checked",
         "restart_word_delay"],
        lambda: restart_words(table, args, windows, *need(started, "the word check after the start")),
        lambda result: (result[0].errors, result[0].bits, result[1].word_errors,
                        result[1].word_bits_compared // WORD_BITS, result[1].delay_words))

    # sampling instants against the data at the samplers
    figures.attempt(["sample_left_ps", "sample_right_ps"],
                    lambda: eye_margins(before(table, windows.last_edge), args.data_pair, args.sampler_clock, 0.0,
                                        (windows.first_edge + args.stream_settle_ns * 1e-9) * 1e9),
                    lambda result: (result.left_ps, result.right_ps))
    return figures


def parser():
    result = argparse.ArgumentParser(prog="python3 -m tools.clockmeasure",
                                     description="Edges while the 5 GHz clock is still, and words after it runs.")
    result.add_argument("data", help="wrdata table of the clock bench")
    result.add_argument("--then", metavar="TABLE", help="table of a run that goes on from the end of the first")
    result.add_argument("--then-at-ns", type=float, default=0.0, metavar="NS",
                        help="time in the first table at which the second one starts (default 0)")
    result.add_argument("--vdd", type=float, required=True, help="CMOS supply, V")
    result.add_argument("--order", type=names_argument, required=True, metavar="NAMES",
                        help="stream columns from the earliest bit of a group of four to the latest")
    result.add_argument("--settle-ns", type=float, required=True, metavar="NS",
                        help="the supplies have settled, and the first still window opens")
    result.add_argument("--guard-ns", type=float, required=True, metavar="NS",
                        help="the still window opens this long after the last clock edge")
    result.add_argument("--min-still-ns", type=float, required=True, metavar="NS",
                        help="a pause of the pad clock longer than this is the still period")
    result.add_argument("--clock-pad", type=pair_argument, required=True, metavar="P,N", help="pad clock pair")
    result.add_argument("--bias", default="vbn", metavar="NAME",
                        help="bias column that must lie within 1 %% of its value at the first clock edge when the "
                             "start window opens (default vbn)")
    result.add_argument("--offset-ps", type=float, default=0.0, metavar="PS",
                        help="stream sampling delay after each rising ck25 edge, ps (default 0)")
    result.add_argument("--stream-settle-ns", type=float, default=STREAM_SETTLE_NS, metavar="NS",
                        help=f"streams are sampled from this long after each clock start (default {STREAM_SETTLE_NS:g})")
    result.add_argument("--word-wait-ns", type=float, default=WORD_WAIT_NS, metavar="NS",
                        help=f"the first word is read this long after the reset rise (default {WORD_WAIT_NS:g})")
    result.add_argument("--tree-stream", default="dd0", metavar="NAME", help="stream that feeds tree 0 (default dd0)")
    result.add_argument("--word", type=names_argument, default=[f"q{index}" for index in range(WORD_BITS)],
                        metavar="NAMES", help="tree outputs from the earliest bit to the latest (default q0..q7)")
    result.add_argument("--word-offset-ps", type=float, default=0.0, metavar="PS",
                        help="word reading delay after each rising ck312 edge, ps (default 0)")
    result.add_argument("--max-word-delay", type=int, default=4, metavar="WORDS", help="word delays searched (default 4)")
    result.add_argument("--reset", default="rst_n", metavar="NAME", help="reset column, rising once (default rst_n)")
    result.add_argument("--release-edges", type=int, default=3, metavar="EDGES",
                        help="stream samples from the releasing edge to the tree's first word (default 3)")
    result.add_argument("--release-on", choices=["rising", "falling"], default="falling",
                        help="ck25 edge direction that the synchroniser takes (default falling)")
    result.add_argument("--data-pair", type=pair_argument, default=["dp", "dn"], metavar="P,N",
                        help="data pair at the samplers (default dp,dn)")
    result.add_argument("--sampler-clock", type=pair_argument, default=["xcml.clkp", "xcml.clkn"], metavar="P,N",
                        help="latch clock pair of the samplers (default xcml.clkp,xcml.clkn)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        table = read_table(args.data)
        if args.then:
            table = joined(table, read_table(args.then), args.then_at_ns)
        figures = measure(table, args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(figure_lines(figures.values)), flush=True)
    for names, reason in figures.missing:
        print(f"not measured: {', '.join(names)}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

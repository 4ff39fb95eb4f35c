import argparse
import sys

import numpy as np

from tools import treemeasure
from tools.treemeasure import MeasureError, Table

DATA_CONVERTERS = treemeasure.CONVERTERS
CLOCK_CONVERTER = treemeasure.CLOCK_CONVERTER
# a gap in the clock pair's crossings longer than this is the bench's clock stop
STOP_GAP = 1e-9


def window(table, inputs, stop):
    """The table with the input pair held at its value at stop, so that converter_delays stops there."""
    if table.time[-1] < stop + treemeasure.MAX_CONVERTER_DELAY:
        raise MeasureError(f"{table.path}: the run ends at {table.time[-1] * 1e9:.4g} ns, before the window's"
                           f" last edge at {stop * 1e9:.4g} ns has its output")
    keys = [treemeasure.key(entry) for entry in table.names]
    data = table.data.copy()
    after = table.time > stop
    for name in inputs:
        values = table.column(name)
        data[after, keys.index(treemeasure.key(name))] = np.interp(stop, table.time, values)
    return Table(table.path, table.names, data)


def high_phases(rises, falls, start, stop):
    """Time from each rising edge between start and stop to the one falling edge before the next rising edge."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    phases = []
    for index in np.flatnonzero((rises >= start) & (rises <= stop)):
        following = rises[index + 1] if index + 1 < rises.size else np.inf
        between = falls[(falls > rises[index]) & (falls < following)]
        if between.size != 1 or np.isinf(following):
            raise MeasureError(f"{between.size} falling edges follow the rising edge at {rises[index] * 1e9:.4g} ns"
                               " before the next one, one expected")
        phases.append(between[0] - rises[index])
    if len(phases) < 2:
        raise MeasureError(f"{len(phases)} high phases in the window, at least two expected")
    return np.array(phases)


def rise_fall_skew(data):
    """Worst difference of a data converter's mean rising and mean falling delay, with its sign."""
    if not data:
        raise MeasureError("no data converter to measure")
    skews = [float(np.mean(delays[True]) - np.mean(delays[False])) for delays in data]
    return max(skews, key=abs)


def clock_stop(table, positive, negative):
    """Last clock pair crossing before the clock stop and the first after it."""
    moments = treemeasure.crossings(table.time, table.column(positive) - table.column(negative), 0.0,
                                    treemeasure.CML_HYSTERESIS)
    gaps = np.flatnonzero(np.diff(moments) > STOP_GAP)
    if gaps.size != 1:
        raise MeasureError(f"the clock pair stops {gaps.size} times, the bench holds it once")
    return float(moments[gaps[0]]), float(moments[gaps[0] + 1])


def stopped_clock(table, output, vdd, held, restart):
    """Edges at output and its highest level, relative to vdd, while the clock pair is held.

    The window starts one converter delay after the last input edge, so the converter's own last
    edge is not counted.
    """
    begin = held + treemeasure.MAX_CONVERTER_DELAY
    if restart <= begin:
        raise MeasureError("the clock is held for less than one converter delay")
    inside = (table.time > begin) & (table.time < restart)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points while the clock is held")
    edges = treemeasure.cmos_edges(table, output, vdd)
    count = int(np.count_nonzero((edges > begin) & (edges < restart)))
    return count, float(np.max(table.column(output)[inside])) / vdd


def measure(table, vdd, start, stop, expected):
    """Figures of the converter bench over the edges from start to stop.

    expected holds the rising and falling edge counts of each data converter's stream in the window,
    and each converter must show exactly those.
    """
    if not start < stop:
        raise MeasureError("the window is empty")
    if len(expected) != len(DATA_CONVERTERS):
        raise MeasureError(f"{len(expected)} expected edge counts for {len(DATA_CONVERTERS)} data converters")
    figures = {}

    held, restart = clock_stop(table, *CLOCK_CONVERTER[:2])
    if restart >= start:
        raise MeasureError("the clock restarts inside the measured window")
    edges, level = stopped_clock(table, CLOCK_CONVERTER[2], vdd, held, restart)
    figures["ck25_stopped_edges"] = edges
    figures["ck25_stopped_max_pct"] = 100 * level

    # converter delays
    clock = treemeasure.converter_delays(window(table, CLOCK_CONVERTER[:2], stop), *CLOCK_CONVERTER, vdd, start)
    data = []
    for names, (rising, falling) in zip(DATA_CONVERTERS, expected):
        delays = treemeasure.converter_delays(window(table, names[:2], stop), *names, vdd, start)
        found = (delays[True].size, delays[False].size)
        if found != (rising, falling):
            raise MeasureError(f"{names[2]} has {found[0]} rising and {found[1]} falling edges in the window,"
                               f" its stream {rising} and {falling}")
        data.append(delays)
    every = np.concatenate([np.concatenate([delays[True], delays[False]]) for delays in data])
    figures["c2c_delay_ps"] = float(np.mean(every)) * 1e12
    figures["c2c_clock_rise_ps"] = float(np.mean(clock[True])) * 1e12
    figures["c2c_clock_fall_ps"] = float(np.mean(clock[False])) * 1e12
    figures["c2c_mismatch_ps"] = treemeasure.converter_mismatch(data, clock) * 1e12
    figures["c2c_skew_ps"] = rise_fall_skew(data) * 1e12
    figures["c2c_edges"] = int(every.size)

    # ck25 high phase
    rises = treemeasure.cmos_edges(table, CLOCK_CONVERTER[2], vdd, True)
    falls = treemeasure.cmos_edges(table, CLOCK_CONVERTER[2], vdd, False)
    phases = high_phases(rises, falls, start, stop)
    figures["ck25_high_min_ps"] = float(np.min(phases)) * 1e12
    figures["ck25_high_max_ps"] = float(np.max(phases)) * 1e12
    figures["ck25_cycles"] = int(phases.size)
    return figures


def edge_counts(text):
    try:
        rising, falling = (int(entry) for entry in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not RISING/FALLING") from None
    return rising, falling


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the converter bench.")
    parser.add_argument("table", help="wrdata table of the bench")
    parser.add_argument("--log", help="ngspice log to check for failed steps")
    parser.add_argument("--vdd", type=float, required=True, help="CMOS supply, V")
    parser.add_argument("--start-ns", type=float, required=True, help="first input edge measured, ns")
    parser.add_argument("--stop-ns", type=float, required=True, help="last input edge measured, ns")
    parser.add_argument("--edges", type=edge_counts, nargs=len(DATA_CONVERTERS), required=True,
                        metavar="RISING/FALLING", help="stream edges in the window, one pair a data converter")
    args = parser.parse_args(argv)
    try:
        if args.log:
            treemeasure.check_log(args.log)
        figures = measure(treemeasure.read_table(args.table), args.vdd, args.start_ns * 1e-9, args.stop_ns * 1e-9,
                          args.edges)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

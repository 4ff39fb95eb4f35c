"""Signal-detect amplitude search on PRBS7 segments of stepped amplitude.

A response runs the segments and returns the first rising edge of sd_raw and the first falling edge after it,
stopping at the edge it is asked for. The search maps those times back to the amplitude that was applied.
"""

import math
from dataclasses import dataclass

from tools import prbs

BIT_NS = 1e9 / prbs.BIT_RATE
LEAD_NS = prbs.LEAD_IN * 1e9

# ladder of the nominal search, in mVppd and bits
# Each level is held for one PRBS7 period, so that every level sees the whole pattern's ripple.
LOWEST = 8
HIGHEST = 24
BOTTOM = 2
STEP = 2
HOLD_BITS = prbs.PERIOD
# the first level of a run also settles from zero or from the level before, so it is held 1.5 periods
SETTLE_BITS = 190

# limit check on mismatch samples
LIMIT_ASSERT = 20
LIMIT_RELEASE = 5
LIMIT_BITS = 200


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    mvppd: float
    bits: int


@dataclass(frozen=True)
class Edges:
    rise_ns: float = None
    fall_ns: float = None


def check_segments(segments):
    if not segments:
        raise SearchError("no segments")
    for segment in segments:
        if not (isinstance(segment.bits, int) and segment.bits > 0):
            raise SearchError(f"a segment needs a whole positive number of bits, not {segment.bits!r}")
        if not (math.isfinite(segment.mvppd) and segment.mvppd >= 0):
            raise SearchError(f"a segment needs a finite amplitude of zero or more, not {segment.mvppd!r}")


def starts_ns(segments):
    """Start time of each segment and the end of the last, in ns from the source's zero."""
    check_segments(segments)
    times = [LEAD_NS]
    for segment in segments:
        times.append(times[-1] + segment.bits * BIT_NS)
    return times


def level_at(segments, time_ns):
    """Index of the segment that is applied at time_ns, or None outside them."""
    times = starts_ns(segments)
    for index in range(len(segments)):
        if times[index] <= time_ns < times[index + 1]:
            return index
    return None


def source_corners(segments, seed=prbs.SEED):
    """Corner points (times, volts) of the positive side's open-circuit EMF for PRBS7 at each segment's amplitude.

    The pattern runs on across segments. An amplitude change between equal bits takes one edge time, like a
    data edge, centred on the bit start.
    """
    check_segments(segments)
    count = sum(segment.bits for segment in segments)
    bits = prbs.prbs7(count, seed)
    levels = []
    for segment in segments:
        levels += [segment.mvppd * 1e-3 / 2] * segment.bits
    edge = prbs.RISE_20_80 / 0.6
    unit = 1 / prbs.BIT_RATE
    starts = prbs.bit_starts(count)

    times, volts = [0.0], [0.0]
    previous = 0.0
    for bit, level, start in zip(bits, levels, starts):
        value = level if bit else -level
        if value != previous:
            times += [start - edge / 2, start + edge / 2]
            volts += [previous, value]
        previous = value
    times.append(starts[-1] + unit)
    volts.append(previous)
    return times, volts


def assert_ladder(lowest=LOWEST, highest=HIGHEST):
    levels = range(lowest, highest + 1, STEP)
    return [Segment(level, SETTLE_BITS if level == lowest else HOLD_BITS) for level in levels]


def release_ladder(start, bottom=BOTTOM):
    """Steps down from start, where the assert ladder rose, after settling one step above it."""
    if start - STEP < bottom:
        raise SearchError(f"no release level lies between {start} and {bottom} mVppd")
    ladder = [Segment(start + STEP, SETTLE_BITS)]
    ladder += [Segment(level, HOLD_BITS) for level in range(start - STEP, bottom - 1, -STEP)]
    return ladder


def checked(edges, segments):
    """The edges, after checking that each lies inside the run and that a fall follows its rise."""
    if not isinstance(edges, Edges):
        raise SearchError(f"the response gave {edges!r}, not edges")
    end = starts_ns(segments)[-1]
    for name, value in (("rise", edges.rise_ns), ("fall", edges.fall_ns)):
        if value is not None and not (math.isfinite(value) and 0 <= value <= end):
            raise SearchError(f"the {name} at {value} ns lies outside the run of {end:.1f} ns")
    if edges.fall_ns is not None and (edges.rise_ns is None or edges.fall_ns < edges.rise_ns):
        raise SearchError("a fall was reported with no rise before it")
    return edges


def find_assert(response, lowest=LOWEST, highest=HIGHEST):
    """Lowest ladder amplitude at which sd_raw rises, stepping up from released."""
    ladder = assert_ladder(lowest, highest)
    edges = checked(response(ladder, "rise"), ladder)
    if edges.rise_ns is None:
        raise SearchError(f"signal detect never asserted up to {highest} mVppd")
    index = level_at(ladder, edges.rise_ns)
    if index is None:
        raise SearchError(f"signal detect asserted at {edges.rise_ns:.2f} ns, before the first level")
    if index == 0:
        raise SearchError(f"signal detect asserted at the lowest level, {lowest} mVppd, so the search has no lower bound")
    return ladder[index].mvppd


def find_release(response, assert_mvppd, bottom=BOTTOM):
    """Highest ladder amplitude at which sd_raw falls, stepping down from asserted."""
    ladder = release_ladder(assert_mvppd, bottom)
    edges = checked(response(ladder, "fall"), ladder)
    settled = starts_ns(ladder)[1]
    if edges.rise_ns is None or edges.rise_ns >= settled:
        raise SearchError(f"signal detect did not assert at {ladder[0].mvppd} mVppd before the release ladder")
    if edges.fall_ns is None:
        raise SearchError(f"signal detect never released down to {bottom} mVppd")
    index = level_at(ladder, edges.fall_ns)
    if index is None or index == 0:
        raise SearchError(f"signal detect released at {edges.fall_ns:.2f} ns, while {ladder[0].mvppd} mVppd was applied")
    return ladder[index].mvppd


def search(response):
    """Assert and release amplitudes (mVppd) and the hysteresis between them (dB)."""
    assert_mvppd = find_assert(response)
    release_mvppd = find_release(response, assert_mvppd)
    if release_mvppd <= 0:
        raise SearchError("the release amplitude is not positive")
    return assert_mvppd, release_mvppd, 20 * math.log10(assert_mvppd / release_mvppd)


def limit_segments(high=LIMIT_ASSERT, low=LIMIT_RELEASE, bits=LIMIT_BITS):
    return [Segment(high, bits), Segment(low, bits)]


def check_limits(response, high=LIMIT_ASSERT, low=LIMIT_RELEASE, bits=LIMIT_BITS):
    """Whether sd_raw rises within the high segment and stays high to its end, and falls within the low one.

    Returns (asserted, released, assert_ns, release_ns), the times counted from each segment's start. A run
    that never asserts raises, because its release would prove nothing.
    """
    segments = limit_segments(high, low, bits)
    edges = checked(response(segments, "fall"), segments)
    times = starts_ns(segments)
    if edges.rise_ns is None or edges.rise_ns < times[0]:
        raise SearchError(f"signal detect did not assert at {high} mVppd" if edges.rise_ns is None
                          else f"signal detect rose at {edges.rise_ns:.2f} ns, before the data started")
    asserted = edges.rise_ns < times[1] and (edges.fall_ns is None or edges.fall_ns >= times[1])
    released = asserted and edges.fall_ns is not None and times[1] <= edges.fall_ns <= times[2]
    assert_ns = edges.rise_ns - times[0]
    release_ns = edges.fall_ns - times[1] if edges.fall_ns is not None else None
    return asserted, released, assert_ns, release_ns

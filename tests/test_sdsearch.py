import math

import pytest

from tools import prbs
from tools.sdsearch import (
    BIT_NS, LEAD_NS, Edges, SearchError, Segment, check_limits, find_assert, level_at, search, source_corners,
    starts_ns,
)


class Detector:
    """Hysteretic detector behind a first-order lag and a delay on the applied amplitude."""

    def __init__(self, assert_at, release_at, tau_ns=3.0, delay_ns=1.0, step_ns=0.01):
        self.assert_at, self.release_at = assert_at, release_at
        self.tau_ns, self.delay_ns, self.step_ns = tau_ns, delay_ns, step_ns
        self.calls = []

    def __call__(self, segments, stop):
        self.calls.append((list(segments), stop))
        times = starts_ns(segments)
        filtered, asserted, rise, time = 0.0, False, None, 0.0
        while time < times[-1]:
            index = level_at(segments, time - self.delay_ns)
            applied = segments[index].mvppd if index is not None else 0.0
            filtered += (applied - filtered) * (1 - math.exp(-self.step_ns / self.tau_ns))
            if not asserted and filtered >= self.assert_at:
                asserted, rise = True, time
                if stop == "rise":
                    return Edges(rise, None)
            elif asserted and filtered < self.release_at:
                return Edges(rise, time)
            time += self.step_ns
        return Edges(rise, None)


# search against a known answer

def test_known_thresholds():
    assert search(Detector(13.4, 7.6)) == (14, 6, pytest.approx(20 * math.log10(14 / 6)))


def test_other_thresholds():
    found = search(Detector(10.9, 9.5))
    assert found[:2] == (12, 8)
    assert found[2] == pytest.approx(20 * math.log10(12 / 8))


def test_assert_ladder_rises_and_release_ladder_falls():
    detector = Detector(13.4, 7.6)
    search(detector)
    (rising, first), (falling, second) = detector.calls
    assert (first, second) == ("rise", "fall")
    assert [segment.mvppd for segment in rising] == sorted(segment.mvppd for segment in rising)
    assert falling[0].mvppd > 14 and [segment.mvppd for segment in falling[1:]] == [12, 10, 8, 6, 4, 2]


def test_never_asserts():
    with pytest.raises(SearchError, match="never asserted"):
        search(Detector(30, 7))


def test_asserts_at_lowest_level():
    with pytest.raises(SearchError, match="lowest level"):
        search(Detector(4, 2))


def test_never_releases():
    with pytest.raises(SearchError, match="never released"):
        search(Detector(13.4, 1.5))


def test_release_ladder_must_start_asserted():
    def response(segments, stop):
        return Detector(13.4, 7.6)(segments, stop) if stop == "rise" else Edges(None, None)
    with pytest.raises(SearchError, match="did not assert"):
        search(response)


# limits of a sample

def test_limits_met():
    asserted, released, assert_ns, release_ns = check_limits(Detector(13.4, 7.6))
    assert asserted and released
    assert 1.0 < assert_ns < 5.0
    assert 3.0 < release_ns < 8.0


def test_limits_release_missed():
    asserted, released, _, release_ns = check_limits(Detector(13.4, 4.5))
    assert asserted and not released and release_ns is None


def test_limits_never_asserted():
    with pytest.raises(SearchError, match="did not assert"):
        check_limits(Detector(21, 7))


class Toggling:
    """sd_raw toggling at the given times in ns from the data start.

    Like the bench, it reports the first rise and, when asked for the fall, the first fall after it.
    """

    def __init__(self, moments_ns):
        self.moments_ns = moments_ns

    def __call__(self, segments, stop):
        start = starts_ns(segments)[0]
        rise = start + self.moments_ns[0]
        fall = start + self.moments_ns[1] if stop == "fall" and len(self.moments_ns) > 1 else None
        return Edges(rise, fall)


def test_slow_detector_misses_the_assert_window():
    """A detector that asserts 25 ns into the 20 ns of 20 mVppd, in the 5 mVppd segment.

    Mutants: sd_assert_window_end.
    """
    slow = Detector(13.4, 7.6, delay_ns=24.0)
    asserted, released, assert_ns, release_ns = check_limits(slow)
    assert 25.0 < assert_ns < 30.0
    assert not asserted and not released
    assert release_ns is None
    assert check_limits(Toggling([25.0]))[:2] == (False, False)


def test_chattering_detector_misses_its_windows():
    """A detector that rises at 4 ns and toggles every 0.8 ns after, while 20 mVppd is still applied.

    Mutants: sd_assert_not_held.
    """
    chattering = Toggling([4.0 + 0.8 * index for index in range(45)])
    asserted, released, assert_ns, release_ns = check_limits(chattering)
    assert assert_ns == pytest.approx(4.0)
    assert release_ns == pytest.approx(4.8 - 20.0)
    assert not asserted and not released
    # one fall only, still before the step, fails both as well
    assert check_limits(Toggling([4.0, 19.9]))[:2] == (False, False)
    assert check_limits(Toggling([4.0, 20.1]))[:2] == (True, True)


# garbled responses

@pytest.mark.parametrize("edges", [None, (10.0, None), Edges(None, 12.0), Edges(20.0, 12.0), Edges(-1.0, None),
                                   Edges(1e6, None), Edges(float("nan"), None)])
def test_garbled_response(edges):
    with pytest.raises(SearchError):
        find_assert(lambda segments, stop: edges)


def test_rise_before_data():
    with pytest.raises(SearchError, match="before"):
        find_assert(lambda segments, stop: Edges(LEAD_NS / 2, None))


@pytest.mark.parametrize("segments", [[], [Segment(10, 0)], [Segment(10, 2.5)], [Segment(-1, 10)], [Segment(float("nan"), 10)]])
def test_bad_segments(segments):
    with pytest.raises(SearchError):
        starts_ns(segments)


# source

def test_segment_times():
    segments = [Segment(10, 20), Segment(4, 30)]
    assert starts_ns(segments) == pytest.approx([LEAD_NS, LEAD_NS + 20 * BIT_NS, LEAD_NS + 50 * BIT_NS])
    assert level_at(segments, LEAD_NS - 0.01) is None
    assert level_at(segments, LEAD_NS + 20 * BIT_NS - 0.01) == 0
    assert level_at(segments, LEAD_NS + 20 * BIT_NS) == 1
    assert level_at(segments, LEAD_NS + 50 * BIT_NS) is None


def test_source_levels_follow_segments():
    segments = [Segment(10, 40), Segment(4, 40)]
    times, volts = source_corners(segments)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    bits = prbs.prbs7(80)
    edge = prbs.RISE_20_80 / 0.6
    for index, (bit, start) in enumerate(zip(bits, prbs.bit_starts(80))):
        middle = start + 0.5 / prbs.BIT_RATE
        level = (10 if index < 40 else 4) * 1e-3 / 2
        assert float(_interpolate(times, volts, middle)) == pytest.approx(level if bit else -level)
    assert _interpolate(times, volts, prbs.LEAD_IN - edge) == 0.0


def _interpolate(times, volts, at):
    for index in range(len(times) - 1):
        if times[index] <= at <= times[index + 1]:
            span = times[index + 1] - times[index]
            share = (at - times[index]) / span if span else 0.0
            return volts[index] + share * (volts[index + 1] - volts[index])
    raise ValueError(at)

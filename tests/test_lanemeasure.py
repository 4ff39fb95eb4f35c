import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.lanemeasure import (
    BitResult, CentreResult, DelayResult, MeasureError, WordResult, align_prbs, clock_delay, compare_bits,
    compare_words, crossings, data_delay, decision_delay, decision_instants, energy_per_bit, error_pct, eye_centre,
    eye_height, eye_margins, integrator_start, latency_analog, latency_total, read_table, release_edge,
    sampler_margins, sampling_error_ps, sampling_instants, shifted_eye_height, supply_power,
)
from tools.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PRBS = prbs7(127)
VDD = 1.2
ORDER = ["dd0", "dd1", "dd2", "dd3"]

# synthetic lane, every corner on the 5 ps grid so that interpolation is exact
STEP_PS = 5
END_PS = 40000
CK25_FIRST_PS = 130
STREAM_SHIFT = -30
WORD_FIRST = -13
CLOCK5_FIRST_PS = 30
EYE_SHIFT = -25
# rst_n rises midway between ck25 edges 8 and 9, so the first word starts at edge 11, three words after WORD_FIRST
RELEASE_PS = 3530
PAD_AHEAD_PS = 85
STAGE2_AHEAD_PS = 40
CLOCK_PAD_AHEAD_PS = 45
GRID = np.arange(0, END_PS + STEP_PS, STEP_PS) * 1e-12


def source_bit(position):
    return PRBS[position % 127] if position >= 0 else 0


def levels(boundaries_ps, values, ramp_ps):
    """Constant levels between boundaries, joined by linear ramps centred on them."""
    times, volts = [], []
    for start, stop, value in zip(boundaries_ps[:-1], boundaries_ps[1:], values):
        times += [start + ramp_ps / 2, stop - ramp_ps / 2]
        volts += [value, value]
    return np.interp(GRID, np.array(times) * 1e-12, volts)


def latch_clock(ahead_ps=0, names=("v(clkp)", "v(clkn)")):
    crossings_ps = [CLOCK5_FIRST_PS - ahead_ps + 100 * m for m in range(-1, END_PS // 100 + 2)]
    clock = levels(crossings_ps, [0.15 if m % 2 == 0 else -0.15 for m in range(-1, len(crossings_ps) - 2)], 20)
    return {names[0]: 1.5 + clock, names[1]: 1.5 - clock}


def data_wave(ahead_ps, one, zero, ramp_ps=60, overrides=None):
    """The eye's bits, bit m from 10 + 100 m - ahead_ps to 110 + 100 m - ahead_ps ps, overrides[m] in its place."""
    boundaries = [10 - ahead_ps + 100 * m for m in range(-1, END_PS // 100 + 2)]
    values = [(overrides or {}).get(m, one if source_bit(m + EYE_SHIFT) else zero) for m in range(-1, len(boundaries) - 2)]
    return levels(boundaries, values, ramp_ps)


def stream_value(lane, sample):
    return source_bit(4 * sample + lane + STREAM_SHIFT) * VDD


def build_lane(flip=None, one_mv=200.0, zero_mv=-200.0, eye_levels=None, word_phase_ps=50, word_jitter_ps=0,
               word_first=WORD_FIRST, release_ps=RELEASE_PS):
    """Column arrays of a lane whose figures are known by construction.

    ck25 rises at 130 + 400k ps. Stream i holds source bit 4k + i - 30 from 60 ps before
    that edge to 140 ps after it, and its complement in between. ck312 rises
    word_phase_ps after ck25 edge 8j + 3, and 150 ps after that edge q0..q7 show
    stream 0 samples 8j + word_first to 8j + word_first + 7. rst_n rises at release_ps.
    The latch clock crosses at 30 + 100m ps, and the eye holds the level of source bit
    m - 25 from 10 to 50 ps after that crossing. The pads, stage 2 and the clock pads
    carry the same bits and clock, earlier by the *_AHEAD_PS delays.
    """
    columns = {"time": GRID}

    edges = [CK25_FIRST_PS + 200 * n for n in range(-1, END_PS // 200 + 2)]
    columns["v(ck25)"] = levels(edges, [VDD * (n % 2 == 0) for n in range(-1, len(edges) - 2)], 20)

    boundaries = [CK25_FIRST_PS - 60 + 200 * n for n in range(0, END_PS // 200 + 2)]
    for lane in range(4):
        values = []
        for n in range(len(boundaries) - 1):
            value = stream_value(lane, n // 2)
            values.append(value if n % 2 == 0 else VDD - value)
        columns[f"v(dd{lane})"] = levels(boundaries, values, 10)

    word_edges = []
    for j in range(-1, END_PS // 3200 + 2):
        rise = CK25_FIRST_PS + 400 * (8 * j + 3) + word_phase_ps + word_jitter_ps * (-1) ** j
        word_edges += [rise, rise + 1600]
    columns["v(ck312)"] = levels(word_edges, [VDD * (n % 2 == 0) for n in range(len(word_edges) - 1)], 20)

    word_boundaries = [CK25_FIRST_PS + 400 * 3 + 150 + 3200 * j for j in range(-1, END_PS // 3200 + 2)]
    for bit in range(8):
        values = []
        for j in range(-1, len(word_boundaries) - 2):
            value = stream_value(0, 8 * j + word_first + bit)
            if flip == (j, bit):
                value = VDD - value
            values.append(value)
        columns[f"v(q{bit})"] = levels(word_boundaries, values, 20)

    columns["v(rst_n)"] = np.interp(GRID, np.array([release_ps - 10, release_ps + 10]) * 1e-12, [0.0, VDD])
    columns.update(latch_clock())
    columns.update(latch_clock(CLOCK_PAD_AHEAD_PS, ("v(ckp)", "v(ckn)")))
    pad = data_wave(PAD_AHEAD_PS, 0.012, -0.012)
    columns["v(padp)"], columns["v(padn)"] = 0.9 + pad / 2, 0.9 - pad / 2
    stage2 = data_wave(STAGE2_AHEAD_PS, 0.12, -0.12)
    columns["v(s2p)"], columns["v(s2n)"] = 2.0 + stage2 / 2, 2.0 - stage2 / 2

    times, volts = [], []
    for m in range(END_PS // 100 + 1):
        level = one_mv if source_bit(m + EYE_SHIFT) else zero_mv
        level = (eye_levels or {}).get(m, level) * 1e-3
        start = CLOCK5_FIRST_PS + 100 * m
        times += [start + 10, start + 50]
        volts += [level, level]
    eye = np.interp(GRID, np.array(times) * 1e-12, volts)
    columns["v(eyep)"] = 2.4 + eye / 2
    columns["v(eyen)"] = 2.4 - eye / 2

    columns["vvcc#branch"] = np.full(len(GRID), -0.066)
    columns["v(vcc)"] = np.full(len(GRID), 2.5)
    columns["vvdd#branch"] = np.full(len(GRID), -0.004)
    columns["vvddt#branch"] = np.full(len(GRID), -0.0025)
    columns["vvddq#branch"] = np.full(len(GRID), -0.003)
    columns["v(ctlp)"] = np.interp(GRID, [0.0, 10e-9], [1.6125, 1.6135])
    columns["v(ctln)"] = np.full(len(GRID), 1.6)
    return columns


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
    return path


def lane_table(tmp_path, **options):
    return read_table(write_table(tmp_path / "lane.dat", build_lane(**options)))


@pytest.fixture(scope="module")
def lane(tmp_path_factory):
    return read_table(write_table(tmp_path_factory.mktemp("lane") / "lane.dat", build_lane()))


def eye_positions(bit, first=80, last=399):
    """Eye samples inside the 8 ns to 40 ns window that expect the given bit."""
    return [m for m in range(first, last + 1) if source_bit(m + EYE_SHIFT) == bit]


# table reading

def test_names_with_and_without_prefix(lane):
    assert np.array_equal(lane.column("dd0"), lane.column("v(dd0)"))
    assert np.array_equal(lane.column("i(vvcc)"), lane.column("vvcc#branch"))
    with pytest.raises(MeasureError, match="no column 'dd9'"):
        lane.column("dd9")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("case, message", [
    ("garbled_number.dat", "'1.2x' is not a number"),
    ("truncated_row.dat", "2 values where the header names 3"),
    ("header_only.dat", "0 rows"),
    ("one_row.dat", "1 rows"),
    ("not_finite.dat", "not finite"),
    ("time_backwards.dat", "time runs backwards"),
    ("empty.dat", "empty table"),
])
def test_garbled_tables(case, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / case)


def test_small_table_reads():
    table = read_table(CASES / "small.dat")
    assert table.names == ["time", "v(a)", "vx#branch"]
    assert table.time[-1] == pytest.approx(3e-9)
    assert table.column("a")[1] == pytest.approx(1.2)


# crossings

def test_crossing_times_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.2, 0.0])
    assert crossings(time, values, 0.6, rising=True) == pytest.approx([0.6])
    assert crossings(time, values, 0.6, rising=False) == pytest.approx([2.5])


def test_hysteresis_ignores_a_glitch():
    time = np.arange(8.0)
    values = np.array([0.0, 0.65, 0.55, 0.65, 1.2, 1.2, 0.0, 0.0])
    assert len(crossings(time, values, 0.6, True)) == 2
    assert crossings(time, values, 0.6, True, 0.12) == pytest.approx([2.5])


# bit comparison

def test_prbs_alignment_and_inversion():
    bits = np.array(prbs7(127 + 40)[40:], dtype=int)
    found = align_prbs(bits)
    assert (found.rotation, found.errors) == (40, 0)
    inverted = align_prbs(1 - bits)
    # a full period of the complement differs from every rotation in at least 63 bits
    assert inverted.errors == 63
    assert (inverted.inverted_rotation, inverted.inverted_errors) == (40, 0)


def test_bits_at_rising_edges(lane):
    result = compare_bits(lane, ORDER, vdd=VDD, settle_ns=8)
    assert len(result.merged) == 320
    assert result.bit_errors == 0
    assert result.bits_compared == 127
    # first sample at ck25 edge 20, which holds source bit 4 * 20 - 30
    assert result.rotation == 50
    assert result.inverted_errors > 100


def test_falling_edges_see_the_complement(lane, tmp_path):
    columns = build_lane()
    columns["v(ck25)"] = VDD - columns["v(ck25)"]
    result = compare_bits(read_table(write_table(tmp_path / "lane.dat", columns)), ORDER, settle_ns=8)
    assert result.inverted_errors == 0
    assert result.bit_errors > 100


def test_offset_moves_the_sample(lane):
    assert compare_bits(lane, ORDER, offset_ps=100, settle_ns=8).bit_errors == 0
    earlier = compare_bits(lane, ORDER, offset_ps=-100, settle_ns=8)
    assert earlier.inverted_errors == 0
    assert earlier.bit_errors > 100


def test_swapped_pair_fails(lane):
    result = compare_bits(lane, ["dd0", "dd2", "dd1", "dd3"], settle_ns=8)
    assert result.bit_errors > 64
    result = compare_bits(lane, ["dd1", "dd0", "dd2", "dd3"], settle_ns=8)
    assert result.bit_errors > 64


def test_short_record_counts_its_bits(lane):
    result = compare_bits(lane, ORDER, settle_ns=30)
    assert len(result.merged) == 100
    assert result.bits_compared == 100
    with pytest.raises(MeasureError, match="at least 14"):
        compare_bits(lane, ORDER, settle_ns=39)


def test_repeated_stream_is_refused(lane):
    with pytest.raises(MeasureError, match="repeats"):
        compare_bits(lane, ["dd0", "dd0", "dd2", "dd3"])


# word comparison and latency

@pytest.fixture(scope="module")
def bits(lane):
    return compare_bits(lane, ORDER, settle_ns=8)


def test_words_match(lane, bits):
    words = compare_words(lane, bits, "dd0", offset_ps=200, settle_ns=8)
    assert (words.word_errors, words.word_bits_compared, words.delay_words) == (0, 80, 1)
    # ck25 edge 9 comes 200 ps after rst_n, and the first word starts at edge 11
    assert words.release_margin_ps == pytest.approx(200.0, abs=1e-6)
    assert list(words.first_index[:3] + bits.first_edge) == [11, 19, 27]


def test_word_sampled_at_the_edge_is_the_previous_one(lane):
    # settle later, since the word shown at the first edge after 8 ns was loaded before the release
    bits = compare_bits(lane, ORDER, settle_ns=12)
    words = compare_words(lane, bits, "dd0", offset_ps=0, settle_ns=12)
    assert (words.word_errors, words.word_bits_compared, words.delay_words) == (0, 72, 2)
    # one word earlier than at the 200 ps offset
    starts = 2e-9 + np.arange(400) * 100e-12
    assert latency_analog(bits, words, starts) == pytest.approx(10.78, abs=1e-6)


def test_word_loaded_before_the_release_fails(lane, bits):
    assert compare_words(lane, bits, "dd0", offset_ps=0, settle_ns=8).word_errors > 20
    with pytest.raises(MeasureError, match="before the tree's first word"):
        compare_words(lane, bits, "dd0", offset_ps=200, settle_ns=4)


def test_word_sampled_two_words_late(lane, bits):
    words = compare_words(lane, bits, "dd0", offset_ps=6600, settle_ns=8)
    assert (words.word_errors, words.word_bits_compared, words.delay_words) == (0, 80, 1)


def test_word_edge_next_to_a_sample(tmp_path, bits):
    # ck312 rises 5 ps before or after the stream sample, alternating from word to word
    table = lane_table(tmp_path, word_phase_ps=0, word_jitter_ps=5)
    words = compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8)
    assert (words.word_errors, words.delay_words) == (0, 1)
    assert latency_analog(bits, words, 2e-9 + np.arange(400) * 100e-12) == pytest.approx(7.535, abs=1e-6)


@pytest.mark.parametrize("word_first", [WORD_FIRST + 1, WORD_FIRST - 1])
def test_word_boundary_slipped_by_one_bit_fails(tmp_path, bits, word_first):
    table = lane_table(tmp_path, word_first=word_first)
    assert compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8).word_errors > 20


def test_word_boundary_a_whole_word_later_passes(tmp_path, bits):
    table = lane_table(tmp_path, word_first=WORD_FIRST + 8)
    words = compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8)
    assert (words.word_errors, words.delay_words) == (0, 0)


@pytest.mark.parametrize("release_ps", [RELEASE_PS - 400, RELEASE_PS + 400])
def test_release_one_edge_off_fails(tmp_path, bits, release_ps):
    table = lane_table(tmp_path, release_ps=release_ps)
    assert compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8).word_errors > 20
    # a tree that starts its words one edge later or earlier matches again
    release_edges = 2 + (RELEASE_PS - release_ps) // 400
    words = compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8, release_edges=release_edges)
    assert words.word_errors == 0


@pytest.mark.parametrize("edges_after, errors", [(2, 0), (1, None), (3, None)])
def test_release_counted_from_a_falling_edge(tmp_path, bits, edges_after, errors):
    # these streams are sampled at the rising edges, so the falling edge 100 ps after rst_n owns the
    # sample of rising edge 9, and the first word starts at 11
    table = lane_table(tmp_path, release_ps=RELEASE_PS - 100)
    words = compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8, release_edges=edges_after,
                          release_on="falling")
    if errors is None:
        assert words.word_errors > 20
    else:
        assert words.word_errors == errors
        assert list(words.first_index[:2] + bits.first_edge) == [11, 19]
        assert words.release_margin_ps == pytest.approx(100.0, abs=1e-6)


def test_release_next_to_a_falling_edge_is_refused(tmp_path, bits):
    # rst_n rises 30 ps before a falling edge, which the rising-edge count does not see
    table = lane_table(tmp_path, release_ps=RELEASE_PS - 30)
    with pytest.raises(MeasureError, match="rises 30 ps from a falling ck25 edge"):
        compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8, release_edges=2, release_on="falling")


def test_release_direction_is_checked(lane, bits):
    with pytest.raises(MeasureError, match="neither rising nor falling"):
        release_edge(lane, bits, release_on="both")


@pytest.mark.parametrize("release_ps, margin", [(3700, 30), (3360, 30), (3430, 100)])
def test_release_near_an_edge_is_refused(tmp_path, bits, release_ps, margin):
    table = lane_table(tmp_path, release_ps=release_ps)
    if margin < 100:
        with pytest.raises(MeasureError, match=f"rises {margin} ps from a rising ck25 edge"):
            compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8)
    else:
        assert release_edge(table, bits).margin_ps == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("change, message", [("high", "rises 0 times"), ("twice", "rises 2 times")])
def test_release_needs_one_rise(tmp_path, bits, change, message):
    columns = build_lane()
    if change == "high":
        columns["v(rst_n)"] = np.full(len(GRID), VDD)
    else:
        columns["v(rst_n)"] = np.where((GRID > 5.5e-9) & (GRID < 6e-9), 0.0, columns["v(rst_n)"])
    table = read_table(write_table(tmp_path / "lane.dat", columns))
    with pytest.raises(MeasureError, match=message):
        compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8)


def test_one_wrong_bit_fails_words_and_latency(tmp_path, bits):
    table = lane_table(tmp_path, flip=(6, 3))
    words = compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8)
    assert (words.word_errors, words.delay_words) == (1, 1)
    with pytest.raises(MeasureError, match="1 wrong bits"):
        latency_analog(bits, words, 2e-9 + np.arange(400) * 100e-12)


def test_reversed_word_order_fails(lane, bits):
    outputs = [f"q{index}" for index in reversed(range(8))]
    assert compare_words(lane, bits, "dd0", outputs, offset_ps=200, settle_ns=8).word_errors > 20


def test_wrong_tree_stream_fails(lane, bits):
    assert compare_words(lane, bits, "dd1", offset_ps=200, settle_ns=8).word_errors > 20
    with pytest.raises(MeasureError, match="not in the stream order"):
        compare_words(lane, bits, "dd7")


def test_word_delay_search_is_bounded(lane, bits):
    assert compare_words(lane, bits, "dd0", offset_ps=200, settle_ns=8, max_word_delay=0).word_errors > 20


def test_words_need_the_reset_column(lane, bits):
    with pytest.raises(MeasureError, match="no column 'rst'"):
        compare_words(lane, bits, "dd0", offset_ps=200, settle_ns=8, reset="rst")


def test_latency_of_known_lane(lane, bits):
    starts = 2e-9 + np.arange(400) * 100e-12
    words = compare_words(lane, bits, "dd0", offset_ps=200, settle_ns=8)
    # ck312 edge 8j + 3 at 1.38 + 3.2j ns, first bit 32j - 82 from 3.2j - 6.2 ns
    assert latency_analog(bits, words, starts) == pytest.approx(7.58, abs=1e-6)


@pytest.mark.parametrize("edges, worst", [((5.0, 8.5), 5.3), ((5.3, 8.2), 5.3)])
def test_latency_takes_the_worst_word(edges, worst):
    instants = 1e-9 + np.arange(40) * 400e-12
    bits = BitResult(0, 127, 0, 160, ORDER, instants, np.zeros(160, dtype=int))
    words = WordResult(0, 16, 0, 0, np.array(edges) * 1e-9, np.array([0, 8]))
    starts = np.arange(500) * 100e-12
    assert latency_analog(bits, words, starts) == pytest.approx(worst, abs=1e-9)


def test_word_before_the_source_fails(lane, bits):
    words = compare_words(lane, bits, "dd0", offset_ps=200, settle_ns=8)
    # the first word's first bit was sampled at 4.73 ns
    with pytest.raises(MeasureError, match="before the source"):
        latency_analog(bits, words, 6e-9 + np.arange(400) * 100e-12)


@pytest.mark.parametrize("rtl, message", [(None, "no RTL latency"), (-1.0, "not a finite"), (float("nan"), "not a finite")])
def test_latency_total(rtl, message):
    assert latency_total(7.58, 12.8) == pytest.approx(20.38, abs=1e-9)
    with pytest.raises(MeasureError, match=message):
        latency_total(7.58, rtl)


# eye height

@pytest.mark.parametrize("weak_one, weak_zero", [(0, -1), (-1, 0)])
def test_eye_takes_weakest_one_and_zero(tmp_path, weak_one, weak_zero):
    ones, zeros = eye_positions(1), eye_positions(0)
    table = lane_table(tmp_path, eye_levels={ones[weak_one]: 150.0, zeros[weak_zero]: -120.0})
    eye = eye_height(table, offset_ps=30, settle_ns=8)
    assert eye.height_mv == pytest.approx(270.0, abs=1e-6)
    assert eye.samples == 320


def test_eye_mean_level(tmp_path):
    eye = eye_height(lane_table(tmp_path, one_mv=250.0, zero_mv=-150.0), offset_ps=30, settle_ns=8)
    assert eye.height_mv == pytest.approx(400.0, abs=1e-6)
    assert eye.mean_mv == pytest.approx(50.0, abs=1e-6)


def test_eye_offset_matters(lane):
    assert eye_height(lane, offset_ps=30, settle_ns=8).height_mv == pytest.approx(400.0, abs=1e-6)
    # at the crossing the eye is 50 of the 60 ps into its ramp
    assert eye_height(lane, offset_ps=0, settle_ns=8).height_mv == pytest.approx(800.0 * 5 / 6 - 400.0, abs=1e-6)


def test_wrong_bit_closes_the_eye(tmp_path):
    table = lane_table(tmp_path, eye_levels={eye_positions(1)[10]: -250.0})
    assert eye_height(table, offset_ps=30, settle_ns=8).height_mv == pytest.approx(-50.0, abs=1e-6)
    assert eye_height(table, offset_ps=30, settle_ns=8, labels="sign").height_mv == pytest.approx(400.0, abs=1e-6)


def test_eye_given_labels(lane):
    expected = [source_bit(m + EYE_SHIFT) for m in range(80, 400)]
    assert eye_height(lane, offset_ps=30, settle_ns=8, labels=expected).height_mv == pytest.approx(400.0, abs=1e-6)
    with pytest.raises(MeasureError, match="labels for"):
        eye_height(lane, offset_ps=30, settle_ns=8, labels=expected[:-1])


def test_swapped_eye_pair_is_closed(lane):
    eye = eye_height(lane, pair=("eyen", "eyep"), offset_ps=30, settle_ns=8)
    assert eye.height_mv < -300


# eye margins

def edge_table(tmp_path, shifts=None, hold_from=None, bump_ps=None):
    """Latch clock of the lane and a +/-200 mV eye of source bit m from 100 m ps on.

    The eye edge that starts bit m is moved by shifts[m] ps, bits from hold_from on repeat
    the bit before, and bump_ps puts a 20 ps wide spike to +3 mV there.
    """
    count = END_PS // 100 + 1
    bits = [source_bit(m) for m in range(count)]
    if hold_from is not None:
        bits[hold_from:] = [bits[hold_from - 1]] * (count - hold_from)
    boundaries = [100 * m + (shifts or {}).get(m, 0) for m in range(count + 1)]
    eye = levels(boundaries, [0.2 if bit else -0.2 for bit in bits], 20)
    if bump_ps is not None:
        spike = np.interp(GRID, np.array([bump_ps - 10, bump_ps, bump_ps + 10]) * 1e-12, [0.0, 1.0, 0.0])
        eye = eye + spike * (0.003 - np.interp(bump_ps * 1e-12, GRID, eye))

    columns = {"time": GRID, **latch_clock()}
    columns["v(eyep)"] = 2.4 + eye / 2
    columns["v(eyen)"] = 2.4 - eye / 2
    return read_table(write_table(tmp_path / "edges.dat", columns))


def edge_positions(first=81, last=399):
    """Bits inside the 8 ns to 40 ns window that start with an eye edge."""
    return [m for m in range(first, last + 1) if source_bit(m) != source_bit(m - 1)]


def test_margins_of_known_eye(tmp_path):
    # every clock crossing sits 30 ps after a bit boundary in a 100 ps bit
    margins = eye_margins(edge_table(tmp_path), settle_ns=8)
    assert margins.left_ps == pytest.approx(30.0, abs=1e-6)
    assert margins.right_ps == pytest.approx(70.0, abs=1e-6)
    margins = eye_margins(edge_table(tmp_path), offset_ps=45, settle_ns=8)
    assert (margins.left_ps, margins.right_ps) == pytest.approx((75.0, 25.0), abs=1e-6)


@pytest.mark.parametrize("early, late, left, right", [
    (12, 6, 18.0, 70.0),
    (6, 12, 18.0, 70.0),
    (-9, -4, 30.0, 61.0),
    (-4, -9, 30.0, 61.0),
])
def test_margins_take_the_least(tmp_path, early, late, left, right):
    edges = edge_positions()
    margins = eye_margins(edge_table(tmp_path, shifts={edges[3]: early, edges[-3]: late}), settle_ns=8)
    assert margins.left_ps == pytest.approx(left, abs=1e-6)
    assert margins.right_ps == pytest.approx(right, abs=1e-6)


@pytest.mark.parametrize("rising, falling", [(12, -9), (-9, 12)])
def test_margins_count_both_edge_directions(tmp_path, rising, falling):
    shifts = {m: rising if source_bit(m) else falling for m in range(1, END_PS // 100 + 1)
              if source_bit(m) != source_bit(m - 1)}
    margins = eye_margins(edge_table(tmp_path, shifts=shifts), settle_ns=8)
    assert (margins.left_ps, margins.right_ps) == pytest.approx((18.0, 61.0), abs=1e-6)


def test_margins_of_lane(lane):
    # the lane's eye crosses zero 80 ps after each clock crossing
    assert eye_margins(lane, offset_ps=30, settle_ns=8).left_ps == pytest.approx(50.0, abs=1e-6)
    margins = eye_margins(lane, settle_ns=8)
    assert (margins.left_ps, margins.right_ps) == pytest.approx((20.0, 80.0), abs=1e-6)


def test_ripple_near_zero_is_not_an_edge(tmp_path):
    quiet = next(m for m in range(80, 400) if source_bit(m) == 0 and source_bit(m + 1) == 0)
    table = edge_table(tmp_path, bump_ps=100 * quiet + 70)
    margins = eye_margins(table, settle_ns=8)
    assert (margins.left_ps, margins.right_ps) == pytest.approx((30.0, 70.0), abs=1e-6)
    # without hysteresis the spike crosses zero 10 * 3 / 203 ps before its peak
    bare = eye_margins(table, settle_ns=8, hysteresis=0.0)
    assert bare.right_ps == pytest.approx(40.0 - 30.0 / 203, abs=1e-6)


def test_instants_after_the_last_edge_are_skipped(tmp_path):
    last = edge_positions(last=300)[-1]
    margins = eye_margins(edge_table(tmp_path, hold_from=301), settle_ns=8)
    assert margins.instants == last - 80
    assert (margins.left_ps, margins.right_ps) == pytest.approx((30.0, 70.0), abs=1e-6)


@pytest.mark.parametrize("hold_from, settle_ns", [(None, 39.3), (88, 8)])
def test_too_few_instants_fail(tmp_path, hold_from, settle_ns):
    with pytest.raises(MeasureError, match="at least 8"):
        eye_margins(edge_table(tmp_path, hold_from=hold_from), settle_ns=settle_ns)


@pytest.mark.parametrize("pair, clock, missing", [
    (("eyep", "eyeq"), ("clkp", "clkn"), "eyeq"),
    (("eyep", "eyen"), ("clkp", "clkq"), "clkq"),
])
def test_margins_need_their_columns(lane, pair, clock, missing):
    with pytest.raises(MeasureError, match=f"no column '{missing}'"):
        eye_margins(lane, pair, clock, offset_ps=30, settle_ns=8)


# eye centre

@pytest.mark.parametrize("rising_shift, falling_shift, rising, falling, worst", [
    (0, 30, 20.0, -10.0, 20.0),
    (30, 0, -10.0, 20.0, 20.0),
    (50, 0, -30.0, 20.0, -30.0),
    (0, 50, 20.0, -30.0, -30.0),
])
def test_eye_centre_takes_the_worse_sampler(tmp_path, rising_shift, falling_shift, rising, falling, worst):
    # eye edges at 100 m ps, instants 30 ps later, each direction moved on its own
    table = edge_table(tmp_path)
    instants, up = sampling_instants(table.time, table.differential(("clkp", "clkn")), settle_ns=8)
    instants = instants + np.where(up, rising_shift, falling_shift) * 1e-12
    centre = eye_centre(table.time, table.differential(("eyep", "eyen")), instants, up)
    assert (centre.rising_ps, centre.falling_ps, centre.centre_ps) == pytest.approx((rising, falling, worst), abs=1e-6)


def test_eye_centre_of_lane(lane):
    # the lane's eye crosses zero 80 ps after each clock crossing, so its centre lies 30 ps after it
    instants, up = sampling_instants(lane.time, lane.differential(("clkp", "clkn")), offset_ps=0, settle_ns=8)
    assert eye_centre(lane.time, lane.differential(("eyep", "eyen")), instants, up).centre_ps == pytest.approx(30.0, abs=1e-6)
    instants, up = sampling_instants(lane.time, lane.differential(("clkp", "clkn")), offset_ps=30, settle_ns=8)
    assert eye_centre(lane.time, lane.differential(("eyep", "eyen")), instants, up).centre_ps == pytest.approx(0.0, abs=1e-6)


def test_eye_centre_needs_both_directions(tmp_path):
    table = edge_table(tmp_path)
    instants, up = sampling_instants(table.time, table.differential(("clkp", "clkn")), settle_ns=8)
    with pytest.raises(MeasureError, match="0 falling clock instants"):
        eye_centre(table.time, table.differential(("eyep", "eyen")), instants[up], up[up])


# both samplers

def test_decision_instants_of_both_samplers():
    # sampler_r decides at 30 + 200 k ps, sampler_f at 137 + 200 k ps, and their downward crossings are left out
    instants, rising = decision_instants(GRID, clock_wave(0, 20), -clock_wave(20, 7), settle_ns=8)
    expected = np.sort(np.concatenate([30 + 200 * np.arange(40, 200), 137 + 200 * np.arange(40, 200)])) * 1e-12
    assert np.allclose(instants, expected, atol=1e-15)
    assert np.array_equal(rising, np.arange(len(expected)) % 2 == 0)
    moved, _ = decision_instants(GRID, clock_wave(0, 20), -clock_wave(20, 7), offset_ps=10, settle_ns=8)
    assert np.allclose(moved[:2], np.array([8040.0, 8147.0]) * 1e-12, atol=1e-15)


def test_decision_instants_match_one_latch_clock(lane):
    clock = lane.differential(("clkp", "clkn"))
    instants, rising = decision_instants(lane.time, clock, -clock, offset_ps=30, settle_ns=8)
    single, up = sampling_instants(lane.time, clock, offset_ps=30, settle_ns=8)
    assert np.allclose(instants, single, atol=1e-15)
    assert np.array_equal(rising, up)


@pytest.mark.parametrize("rising_shift, falling_shift, rising, falling", [
    (12, -9, (42.0, 58.0), (21.0, 79.0)),
    (-9, 12, (21.0, 79.0), (42.0, 58.0)),
])
def test_sampler_margins_take_the_worse_sampler(tmp_path, rising_shift, falling_shift, rising, falling):
    # eye edges at 100 m ps, each sampler 30 ps after its own clock crossing and then moved
    table = edge_table(tmp_path)
    instants, owners = decision_instants(table.time, clock_wave(rising_shift, 0), -clock_wave(0, falling_shift),
                                         settle_ns=8)
    margins = sampler_margins(table.time, table.differential(("eyep", "eyen")), instants, owners)
    assert (margins.rising.left_ps, margins.rising.right_ps) == pytest.approx(rising, abs=1e-6)
    assert (margins.falling.left_ps, margins.falling.right_ps) == pytest.approx(falling, abs=1e-6)
    assert (margins.left_ps, margins.right_ps) == pytest.approx((21.0, 58.0), abs=1e-6)


def test_sampler_margins_need_both_samplers(tmp_path):
    table = edge_table(tmp_path)
    instants, owners = decision_instants(table.time, clock_wave(0, 0), -clock_wave(0, 0), settle_ns=8)
    with pytest.raises(MeasureError, match="0 falling-edge sampler instants"):
        sampler_margins(table.time, table.differential(("eyep", "eyen")), instants[owners], owners[owners])


@pytest.mark.parametrize("rising_ps, falling_ps", [(40, 55), (55, 40)])
def test_decision_delay_of_each_sampler(rising_ps, falling_ps):
    # sampler_r's decision follows the pad's rising crossing, sampler_f's its falling one
    delay = decision_delay(GRID, clock_wave(0, 0), clock_wave(rising_ps, 90), -clock_wave(90, falling_ps),
                           settle_ns=8)
    assert (delay.rising_ps, delay.falling_ps) == pytest.approx((rising_ps, falling_ps), abs=1e-6)
    assert delay.mean_ps == pytest.approx(47.5, abs=0.05)
    assert (delay.least_ps, delay.greatest_ps) == pytest.approx((40.0, 55.0), abs=1e-6)


def test_decision_delay_of_a_sampler_taken_the_wrong_way_round_fails():
    with pytest.raises(MeasureError, match="0 crossings"):
        decision_delay(GRID, clock_wave(0, 0), clock_wave(40, 90), clock_wave(90, 55), settle_ns=8)


# data and clock delays

def bit_wave(delay_ps, shifts=None, level=0.2, ramp_ps=20):
    """Source bit m from 100 m + delay_ps ps on, the edge that starts it moved by shifts[m] ps."""
    count = END_PS // 100 + 1
    boundaries = [100 * m + delay_ps + (shifts or {}).get(m, 0) for m in range(count + 1)]
    return levels(boundaries, [level if source_bit(m) else -level for m in range(count)], ramp_ps)


def rising_edges(first=81, last=395):
    return [m for m in range(first, last + 1) if source_bit(m) > source_bit(m - 1)]


def falling_edges(first=81, last=395):
    return [m for m in range(first, last + 1) if source_bit(m) < source_bit(m - 1)]


def test_data_delay_of_lane(lane):
    delay = data_delay(lane.time, lane.differential(("padp", "padn")), lane.differential(("eyep", "eyen")), settle_ns=8)
    assert (delay.mean_ps, delay.rising_ps, delay.falling_ps) == pytest.approx((85.0, 85.0, 85.0), abs=1e-6)
    assert delay.pairs > 100


def test_data_delay_by_direction():
    shifts = {m: 10 for m in rising_edges(1, 400)} | {m: -10 for m in falling_edges(1, 400)}
    delay = data_delay(GRID, bit_wave(0), bit_wave(70, shifts), settle_ns=8)
    assert (delay.rising_ps, delay.falling_ps) == pytest.approx((80.0, 60.0), abs=1e-6)
    assert (delay.least_ps, delay.greatest_ps) == pytest.approx((60.0, 80.0), abs=1e-6)
    assert delay.mean_ps == pytest.approx(70.0, abs=0.2)


@pytest.mark.parametrize("early, late, least, greatest", [(15, -25, 45.0, 85.0), (-25, 15, 45.0, 85.0)])
def test_data_delay_least_and_greatest(early, late, least, greatest):
    edges = rising_edges()
    delay = data_delay(GRID, bit_wave(0), bit_wave(70, {edges[3]: early, edges[-3]: late}), settle_ns=8)
    assert (delay.least_ps, delay.greatest_ps) == pytest.approx((least, greatest), abs=1e-6)


def test_data_delay_beyond_a_bit():
    assert data_delay(GRID, bit_wave(0), bit_wave(170), settle_ns=8).mean_ps == pytest.approx(170.0, abs=1e-6)


@pytest.mark.parametrize("delay_ps, window", [(170, (0, 150)), (70, (100, 300)), (170, (0, 100))])
def test_data_delay_outside_its_window_is_not_aliased(delay_ps, window):
    with pytest.raises(MeasureError, match="no shift"):
        data_delay(GRID, bit_wave(0), bit_wave(delay_ps), window_ps=window, settle_ns=8)


def test_data_delay_of_inverted_data_fails():
    with pytest.raises(MeasureError, match="no shift"):
        data_delay(GRID, bit_wave(0), -bit_wave(70), settle_ns=8)


def test_data_delay_with_a_glitch_fails():
    quiet = next(m for m in range(100, 300) if source_bit(m) == 1 and source_bit(m + 1) == 1)
    delayed = bit_wave(70)
    delayed[(GRID > (100 * quiet + 100) * 1e-12) & (GRID < (100 * quiet + 125) * 1e-12)] = -0.2
    with pytest.raises(MeasureError, match="no shift|fall in one bit"):
        data_delay(GRID, bit_wave(0), delayed, settle_ns=8)


@pytest.mark.parametrize("reference, delayed, settle_ns, message", [
    ("wave", "wave", 39.5, "at least 8"),
    ("flat", "wave", 8, "reference crossings"),
    ("wave", "flat", 8, "delayed crossings"),
])
def test_data_delay_needs_crossings(reference, delayed, settle_ns, message):
    waves = {"wave": bit_wave(0), "flat": np.zeros(len(GRID))}
    with pytest.raises(MeasureError, match=message):
        data_delay(GRID, waves[reference], waves[delayed] if delayed == "flat" else bit_wave(70), settle_ns=settle_ns)


def clock_wave(rising_ps, falling_ps, changes=None):
    """The latch clock with each rising crossing rising_ps later and each falling one falling_ps later.

    changes maps a crossing index m (at 30 + 100 m ps) to its own delay.
    """
    count = END_PS // 100 + 2
    crossings_ps = [CLOCK5_FIRST_PS + 100 * m + (changes or {}).get(m, rising_ps if m % 2 == 0 else falling_ps)
                    for m in range(-1, count)]
    return levels(crossings_ps, [0.15 if m % 2 == 0 else -0.15 for m in range(-1, len(crossings_ps) - 2)], 20)


def test_clock_delay_of_lane(lane):
    delay = clock_delay(lane.time, lane.differential(("ckp", "ckn")), lane.differential(("clkp", "clkn")), settle_ns=8)
    assert (delay.mean_ps, delay.least_ps, delay.greatest_ps) == pytest.approx((45.0, 45.0, 45.0), abs=1e-6)
    assert delay.pairs > 300


def test_clock_delay_by_direction():
    delay = clock_delay(GRID, clock_wave(0, 0), clock_wave(40, 55), settle_ns=8)
    assert (delay.rising_ps, delay.falling_ps, delay.mean_ps) == pytest.approx((40.0, 55.0, 47.5), abs=0.05)


@pytest.mark.parametrize("early, late", [(60, 30), (30, 60)])
def test_clock_delay_least_and_greatest(early, late):
    delay = clock_delay(GRID, clock_wave(0, 0), clock_wave(45, 45, {100: early, 350: late}), settle_ns=8)
    assert (delay.least_ps, delay.greatest_ps) == pytest.approx((30.0, 60.0), abs=1e-6)


@pytest.mark.parametrize("delayed, window, message", [
    ("inverted", (0, 100), "0 crossings"),
    ("plain", (0, 250), "2 crossings"),
    ("stopped", (0, 100), "0 crossings"),
])
def test_clock_delay_pairing_fails(delayed, window, message):
    wave = clock_wave(45, 45)
    if delayed == "inverted":
        wave = -wave
    elif delayed == "stopped":
        wave = np.where(GRID > 20e-9, 0.15, wave)
    with pytest.raises(MeasureError, match=message):
        clock_delay(GRID, clock_wave(0, 0), wave, window_ps=window, settle_ns=8)


def test_clock_delay_needs_crossings():
    with pytest.raises(MeasureError, match="at least 8"):
        clock_delay(GRID, clock_wave(0, 0), clock_wave(45, 45), settle_ns=39.6)


# stage 2 eye

def stage2_table(tmp_path, overrides=None):
    columns = build_lane()
    stage2 = data_wave(STAGE2_AHEAD_PS, 0.12, -0.12, overrides=overrides)
    columns["v(s2p)"], columns["v(s2n)"] = 2.0 + stage2 / 2, 2.0 - stage2 / 2
    return read_table(write_table(tmp_path / "lane.dat", columns))


def stage2_eye(table, offset_ps=30):
    instants = sampling_instants(table.time, table.differential(("clkp", "clkn")), offset_ps, 8)[0]
    return shifted_eye_height(table.time, table.differential(("s2p", "s2n")), table.differential(("eyep", "eyen")),
                              instants, settle_ns=8)


def test_stage2_eye_of_lane(lane):
    eye = stage2_eye(lane)
    assert (eye.height_mv, eye.delay_ps, eye.samples) == pytest.approx((240.0, 40.0, 320), abs=1e-6)
    # unshifted, the sample lands 20 ps into the 60 ps ramp to the next bit
    assert eye_height(lane, ("s2p", "s2n"), offset_ps=30, settle_ns=8).height_mv == pytest.approx(80.0, abs=1e-6)


@pytest.mark.parametrize("weak_one, weak_zero", [(0, -1), (-1, 0)])
def test_stage2_eye_takes_weakest_one_and_zero(tmp_path, weak_one, weak_zero):
    ones, zeros = eye_positions(1), eye_positions(0)
    eye = stage2_eye(stage2_table(tmp_path, {ones[weak_one]: 0.09, zeros[weak_zero]: -0.07}))
    assert eye.height_mv == pytest.approx(160.0, abs=1e-6)


def test_stage2_eye_of_swapped_pair_fails(lane):
    instants = sampling_instants(lane.time, lane.differential(("clkp", "clkn")), 30, 8)[0]
    with pytest.raises(MeasureError, match="no shift"):
        shifted_eye_height(lane.time, lane.differential(("s2n", "s2p")), lane.differential(("eyep", "eyen")),
                           instants, settle_ns=8)


# model against transistors

@pytest.mark.parametrize("model, transistor, percent", [(240.0, 200.0, 20.0), (160.0, 200.0, 20.0), (210.0, 200.0, 5.0)])
def test_error_percentage(model, transistor, percent):
    assert error_pct(model, transistor) == pytest.approx(percent, abs=1e-9)


@pytest.mark.parametrize("model, transistor, message", [
    (200.0, 0.0, "not positive"),
    (200.0, -50.0, "not positive"),
    (float("nan"), 200.0, "not a finite"),
    (200.0, float("inf"), "not a finite"),
])
def test_error_percentage_refuses(model, transistor, message):
    with pytest.raises(MeasureError, match=message):
        error_pct(model, transistor)


@pytest.mark.parametrize("rising, falling, worst", [((45.0, 3.0), (55.0, -8.0), 3.0), ((55.0, -8.0), (45.0, 3.0), 3.0),
                                                    ((45.0, 9.0), (55.0, -8.0), 4.0)])
def test_sampling_error_takes_the_worse_direction(rising, falling, worst):
    clock = DelayResult(50.0, rising[0], falling[0], 45.0, 55.0, 20)
    centre = CentreResult(0.0, rising[1], falling[1])
    assert sampling_error_ps(50.0, clock, centre) == pytest.approx(worst, abs=1e-9)


# integrator start

@pytest.mark.parametrize("model_mv", [12.5, 12.9, 12.1])
def test_integrator_start_at_the_first_instant(lane, model_mv):
    # ctlp - ctln is 12.5 mV at t = 0 and drifts by 0.1 mV/ns
    assert integrator_start(lane, ("ctlp", "ctln"), model_mv, 0.5, 0.1) == pytest.approx(12.5, abs=1e-9)


@pytest.mark.parametrize("pair, model_mv, hold_ns, message", [
    (("ctlp", "ctln"), 25.0, 0.1, "12.500 mV at 0 ns, -12.500 mV from the model"),
    (("ctlp", "ctln"), 20.0, 0.1, "outside"),
    (("ctlp", "ctln"), -12.5, 0.1, "outside"),
    (("ctln", "ctlp"), 12.5, 0.1, "outside"),
    (("ctlp", "ctln"), 12.5, 6.0, "13.100 mV at 6 ns"),
    (("ctlp", "ctln"), 12.5, 50.0, "ends before 50 ns"),
    (("ctlp", "ctln"), 12.5, 0.0, "not positive"),
    (("ctlp", "ctlq"), 12.5, 0.1, "no column 'ctlq'"),
    (("ctlp", "ctln"), float("nan"), 0.1, "not a finite number"),
])
def test_integrator_start_off_the_model_fails(lane, pair, model_mv, hold_ns, message):
    with pytest.raises(MeasureError, match=message):
        integrator_start(lane, pair, model_mv, 0.5, hold_ns)


def test_integrator_that_jumps_after_the_first_instant_fails(tmp_path):
    # the .ic holds ctlp at the first instant while the capacitor's charge stays at the dark state
    columns = build_lane()
    columns["v(ctlp)"] = np.interp(GRID, [0.0, 1e-12, 40e-9], [1.5304, 1.5936, 1.5939])
    table = read_table(write_table(tmp_path / "jump.dat", columns))
    with pytest.raises(MeasureError, match=r"-6.399 mV at 0.1 ns, \+63.201 mV"):
        integrator_start(table, ("ctlp", "ctln"), -69.6, 0.5, 0.1)


# energy

def energy_table(tmp_path, vcc_sign=-1.0):
    # vcc current ramps from 60 to 72 mA over 1 to 5 ns and is sampled densely at the end
    dense = np.linspace(4e-9, 5e-9, 101)
    time = np.concatenate([[0.0, 0.5e-9, 1e-9], dense])
    vcc_current = np.interp(time, [0.5e-9, 1e-9, 5e-9], [0.5, 0.060, 0.072])
    vcc_current[0] = 0.5
    columns = {
        "time": time,
        "vvcc#branch": vcc_sign * vcc_current,
        "v(vcc)": np.full(len(time), 2.5),
        "vvdd#branch": np.full(len(time), -0.004),
        "vvddt#branch": np.where(time < 1e-9, -0.02, -0.0025),
        "v(vddt)": np.full(len(time), 1.2),
    }
    return read_table(write_table(tmp_path / "supplies.dat", columns))


SUPPLIES = [("i(vvcc)", "vcc"), ("i(vvdd)", 1.2)]


def test_energy_per_bit(tmp_path):
    table = energy_table(tmp_path)
    energy = energy_per_bit(table, SUPPLIES, ("i(vvddt)", "vddt"), tree_copies=3, settle_ns=1)
    # 66 mA x 2.5 V + 4 mA x 1.2 V + 4 x 2.5 mA x 1.2 V = 181.8 mW at 10 Gb/s
    assert energy.total_mw == pytest.approx(181.8, rel=1e-9)
    assert energy.pj_per_bit == pytest.approx(18.18, rel=1e-9)
    assert energy.tree_mw == pytest.approx(3.0, rel=1e-9)
    single = energy_per_bit(table, SUPPLIES, ("i(vvddt)", "vddt"), tree_copies=0, settle_ns=1)
    assert single.pj_per_bit == pytest.approx(17.28, rel=1e-9)


def test_power_window_starts_between_samples(tmp_path):
    power = supply_power(energy_table(tmp_path), "i(vvcc)", "vcc", settle_ns=2)
    assert power == pytest.approx(0.0675 * 2.5, rel=1e-9)


def test_absorbing_supply_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="sign"):
        supply_power(energy_table(tmp_path, vcc_sign=1.0), "i(vvcc)", "vcc", settle_ns=1)


def test_energy_needs_data_after_settle(tmp_path):
    with pytest.raises(MeasureError, match="after the settle"):
        supply_power(energy_table(tmp_path), "i(vvdd)", 1.2, settle_ns=6)


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "tools.lanemeasure", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def cli_arguments(path):
    return [
        "--data", str(path), "--order", "dd0,dd1,dd2,dd3", "--settle-ns", "8",
        "--word-offset-ps", "200", "--eye-offset-ps", "30",
        "--supply", "i(vvcc):v(vcc)", "--supply", "i(vvdd):1.2", "--tree-supply", "i(vvddt):1.2",
    ]


def test_cli_prints_figures(tmp_path):
    path = write_table(tmp_path / "lane.dat", build_lane())
    result = run_cli(*cli_arguments(path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["bit_errors"] == "0"
    assert figures["bits_compared"] == "127"
    assert figures["word_errors"] == "0"
    assert figures["word_bits_compared"] == "80"
    assert figures["word_delay_words"] == "1"
    assert float(figures["release_margin_ps"]) == pytest.approx(200.0, abs=1e-3)
    assert float(figures["eye_height_mv"]) == pytest.approx(400.0, abs=1e-3)
    # the table's vvddq is not given, so it stays out of the energy
    assert float(figures["energy_pj_per_bit"]) == pytest.approx(18.18, rel=1e-5)
    assert float(figures["latency_analog_ns"]) == pytest.approx(7.58, abs=1e-5)
    assert float(figures["eye_left_ps"]) == pytest.approx(50.0, abs=1e-3)
    assert float(figures["eye_right_ps"]) == pytest.approx(50.0, abs=1e-3)
    assert float(figures["eye_centre_ps"]) == pytest.approx(0.0, abs=1e-3)
    # without the optional inputs the latency and the delays are not printed, and the reason is given
    assert "latency_ns" not in figures and "data_delay_ps" not in figures
    assert "not measured: latency_ns: no RTL latency given" in result.stderr


def test_cli_model_comparison(tmp_path):
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", build_lane()))
    result = run_cli(*arguments, "--eye", "eyep,eyen", "--eye-clock", "clkp,clkn", "--pad", "padp,padn",
                     "--clock-pad", "ckp,ckn", "--stage2", "s2p,s2n", "--rtl-latency-ns", "12.8", "--model-eye-mv", "380",
                     "--model-stage2-eye-mv", "250", "--model-data-delay-ps", "80", "--model-clock-delay-ps", "52",
                     "--model-sampling-ps", "40")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    expected = {
        "latency_ns": 20.38, "data_delay_ps": 85.0, "clock_delay_ps": 45.0, "decision_delay_ps": 45.0,
        "stage2_eye_mv": 240.0, "stage2_delay_ps": 40.0, "eye_height_error_pct": 5.0,
        "stage2_eye_error_pct": 100 * 10 / 240, "data_delay_error_ps": 5.0, "clock_delay_error_ps": 7.0,
        "sampling_error_ps": 5.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_cli_both_samplers(tmp_path):
    # sampler_f decides 10 ps after the latch clock's falling crossing, so its instants sit 10 ps later in the eye
    columns = build_lane()
    late = -clock_wave(0, 10)
    columns["v(mfp)"], columns["v(mfn)"] = 1.5 + late / 2, 1.5 - late / 2
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", columns))
    result = run_cli(*arguments, "--eye", "eyep,eyen", "--eye-clock", "clkp,clkn", "--eye-clock-falling", "mfp,mfn",
                     "--clock-pad", "ckp,ckn", "--model-sampling-ps", "42")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    expected = {
        "eye_left_ps": 50.0, "eye_right_ps": 40.0, "eye_left_rising_ps": 50.0, "eye_right_rising_ps": 50.0,
        "eye_left_falling_ps": 60.0, "eye_right_falling_ps": 40.0, "eye_centre_rising_ps": 0.0,
        "eye_centre_falling_ps": -10.0, "eye_centre_ps": -10.0, "decision_delay_rising_ps": 45.0,
        "decision_delay_falling_ps": 55.0, "sampling_error_ps": 3.0, "eye_height_mv": 400.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name
    # one sampler has a pair more than the other inside the window
    assert figures["decision_delay_ps"] == pytest.approx(50.0, abs=0.05)


def test_cli_both_samplers_name_a_missing_pair(tmp_path):
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", build_lane()))
    result = run_cli(*arguments, "--eye-clock", "clkp,clkn", "--eye-clock-falling", "mfp,mfn")
    assert result.returncode == 0, result.stderr
    assert "eye_left_ps = " not in result.stdout and "eye_height_mv = " not in result.stdout
    assert "no column 'mfp'" in result.stderr


def test_cli_clock_delay_to_another_pair(tmp_path):
    # the latch pair taken inverted gives no delay inside the window, so clock_delay_ps is left out
    # while the decision delay to the eye clock stands
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", build_lane()))
    result = run_cli(*arguments, "--eye", "eyep,eyen", "--eye-clock", "clkp,clkn", "--clock-pad", "ckp,ckn",
                     "--clock-delay-to", "clkn,clkp", "--model-clock-delay-ps", "52")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["decision_delay_ps"]) == pytest.approx(45.0, abs=1e-3)
    assert "clock_delay_ps" not in figures and "clock_delay_error_ps" not in figures
    assert "not measured: clock_delay_ps" in result.stderr


def test_cli_leaves_out_what_it_cannot_measure(tmp_path):
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", build_lane(flip=(6, 3))))
    result = run_cli(*arguments, "--pad", "padp,padq", "--rtl-latency-ns", "12.8", "--model-data-delay-ps", "80")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["word_errors"] == "1"
    assert figures["bit_errors"] == "0"
    for name in ("latency_analog_ns", "latency_ns", "data_delay_ps", "data_delay_error_ps"):
        assert name not in figures
    notes = result.stderr.splitlines()
    assert notes[0] == "not measured: latency_analog_ns: the tree's words hold 1 wrong bits, so no word can be timed"
    assert notes[1] == "not measured: latency_ns: the analog part of the latency is missing"
    assert "no column 'padq'" in notes[2]
    # no note may read as an ngspice error or as a figure
    assert not any(line.lower().startswith("error") or " = " in line for line in notes)


def test_cli_eye_margins(tmp_path):
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", build_lane()))
    arguments[arguments.index("--eye-offset-ps") + 1] = "10"
    result = run_cli(*arguments, "--eye-hysteresis-mv", "2")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["eye_left_ps"]) == pytest.approx(30.0, abs=1e-3)
    assert float(figures["eye_right_ps"]) == pytest.approx(70.0, abs=1e-3)


@pytest.mark.parametrize("option, pair, figure", [
    ("--pad", "padp,padq", "data_delay_ps"),
    ("--clock-pad", "ckp,ckq", "clock_delay_ps"),
    ("--stage2", "s2p,s2q", "stage2_eye_mv"),
    ("--reset", "rst", "word_errors"),
])
def test_cli_names_a_missing_column(tmp_path, option, pair, figure):
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", build_lane()))
    result = run_cli(*arguments, option, pair, "--rtl-latency-ns", "12.8")
    assert result.returncode == 0, result.stderr
    assert f"{figure} = " not in result.stdout
    assert f"no column '{pair.split(',')[-1]}'" in result.stderr


@pytest.mark.parametrize("change", [
    ("--data", "absent.dat"),
    ("--order", "dd0,dd1,dd2,dd9"),
    ("--data", str(CASES / "garbled_number.dat")),
    ("--eye", "eyep"),
    ("--data-delay-range-ps", "300,0"),
])
def test_cli_fails_on_bad_input(tmp_path, change):
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", build_lane()))
    if change[0] in arguments:
        arguments[arguments.index(change[0]) + 1] = change[1]
    else:
        arguments += change
    result = run_cli(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") or "usage" in result.stderr

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.lanemeasure import (
    BitResult, MeasureError, WordResult, align_prbs, compare_bits, compare_words, crossings,
    energy_per_bit, eye_height, eye_margins, latency_analog, read_table, supply_power,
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


def latch_clock():
    crossings_ps = [CLOCK5_FIRST_PS + 100 * m for m in range(-1, END_PS // 100 + 2)]
    clock = levels(crossings_ps, [0.15 if m % 2 == 0 else -0.15 for m in range(-1, len(crossings_ps) - 2)], 20)
    return {"v(clkp)": 1.5 + clock, "v(clkn)": 1.5 - clock}


def stream_value(lane, sample):
    return source_bit(4 * sample + lane + STREAM_SHIFT) * VDD


def build_lane(flip=None, one_mv=200.0, zero_mv=-200.0, eye_levels=None, word_phase_ps=50, word_jitter_ps=0):
    """Column arrays of a lane whose figures are known by construction.

    ck25 rises at 130 + 400k ps. Stream i holds source bit 4k + i - 30 from 60 ps before
    that edge to 140 ps after it, and its complement in between. ck312 rises
    word_phase_ps after ck25 edge 8j + 3, and 150 ps after that edge q0..q7 show
    stream 0 samples 8j - 13 to 8j - 6. The latch clock crosses at 30 + 100m ps, and
    the eye holds the level of source bit m - 25 from 10 to 50 ps after that crossing.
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
            value = stream_value(0, 8 * j + WORD_FIRST + bit)
            if flip == (j, bit):
                value = VDD - value
            values.append(value)
        columns[f"v(q{bit})"] = levels(word_boundaries, values, 20)

    columns.update(latch_clock())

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
    assert words.word_errors == 0
    assert words.word_bits_compared == 80
    assert words.delay_bits == 9


def test_word_sampled_at_the_edge_is_the_previous_one(lane):
    # settle later, since the word shown at the first edge after 8 ns still holds lead-in bits
    bits = compare_bits(lane, ORDER, settle_ns=12)
    words = compare_words(lane, bits, "dd0", offset_ps=0, settle_ns=12)
    assert words.word_errors == 0
    assert words.word_bits_compared == 72
    assert words.delay_bits == 17
    # one word earlier than at the 200 ps offset
    starts = 2e-9 + np.arange(400) * 100e-12
    assert latency_analog(bits, words, starts) == pytest.approx(10.78, abs=1e-6)


def test_word_sampled_two_words_late(lane, bits):
    words = compare_words(lane, bits, "dd0", offset_ps=6600, settle_ns=8)
    assert (words.word_errors, words.word_bits_compared, words.delay_bits) == (0, 64, -7)


def test_word_edge_next_to_a_sample(tmp_path, bits):
    # ck312 rises 5 ps before or after the stream sample, alternating from word to word
    table = lane_table(tmp_path, word_phase_ps=0, word_jitter_ps=5)
    words = compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8)
    assert (words.word_errors, words.delay_bits) == (0, 9)
    assert latency_analog(bits, words, 2e-9 + np.arange(400) * 100e-12) == pytest.approx(7.535, abs=1e-6)


def test_one_wrong_bit_in_a_word(tmp_path, bits):
    table = lane_table(tmp_path, flip=(6, 3))
    assert compare_words(table, bits, "dd0", offset_ps=200, settle_ns=8).word_errors == 1


def test_reversed_word_order_fails(lane, bits):
    outputs = [f"q{index}" for index in reversed(range(8))]
    assert compare_words(lane, bits, "dd0", outputs, offset_ps=200, settle_ns=8).word_errors > 20


def test_wrong_tree_stream_fails(lane, bits):
    assert compare_words(lane, bits, "dd1", offset_ps=200, settle_ns=8).word_errors > 20
    with pytest.raises(MeasureError, match="not in the stream order"):
        compare_words(lane, bits, "dd7")


def test_word_delay_search_is_bounded(lane, bits):
    assert compare_words(lane, bits, "dd0", offset_ps=200, settle_ns=8, max_word_delay=1).word_errors > 0


def test_latency_of_known_lane(lane, bits):
    starts = 2e-9 + np.arange(400) * 100e-12
    words = compare_words(lane, bits, "dd0", offset_ps=200, settle_ns=8)
    # ck312 edge 8j + 3 at 1.38 + 3.2j ns, first bit 32j - 82 from 3.2j - 6.2 ns
    assert latency_analog(bits, words, starts) == pytest.approx(7.58, abs=1e-6)


@pytest.mark.parametrize("edges, worst", [((5.0, 8.5), 5.3), ((5.3, 8.2), 5.3)])
def test_latency_takes_the_worst_word(edges, worst):
    instants = 1e-9 + np.arange(40) * 400e-12
    bits = BitResult(0, 127, 0, 160, ORDER, instants, np.zeros(160, dtype=int))
    words = WordResult(0, 16, 0, 0, np.array(edges) * 1e-9, np.array([7, 15]))
    starts = np.arange(500) * 100e-12
    assert latency_analog(bits, words, starts) == pytest.approx(worst, abs=1e-9)


def test_word_before_the_source_fails(lane):
    early = compare_bits(lane, ORDER, settle_ns=4)
    words = compare_words(lane, early, "dd0", offset_ps=200, settle_ns=4)
    with pytest.raises(MeasureError, match="before the source"):
        latency_analog(early, words, 2e-9 + np.arange(400) * 100e-12)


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
    assert list(figures)[:7] == ["bit_errors", "bits_compared", "word_errors", "word_bits_compared",
                                 "eye_height_mv", "energy_pj_per_bit", "latency_analog_ns"]
    assert figures["bit_errors"] == "0"
    assert figures["bits_compared"] == "127"
    assert figures["word_errors"] == "0"
    assert figures["word_bits_compared"] == "80"
    assert float(figures["eye_height_mv"]) == pytest.approx(400.0, abs=1e-3)
    assert float(figures["energy_pj_per_bit"]) == pytest.approx(18.18, rel=1e-5)
    assert float(figures["latency_analog_ns"]) == pytest.approx(7.58, abs=1e-5)
    names = list(figures)
    assert names[names.index("eye_samples") + 1:names.index("eye_samples") + 3] == ["eye_left_ps", "eye_right_ps"]
    assert float(figures["eye_left_ps"]) == pytest.approx(50.0, abs=1e-3)
    assert float(figures["eye_right_ps"]) == pytest.approx(50.0, abs=1e-3)


def test_cli_eye_margins(tmp_path):
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", build_lane()))
    arguments[arguments.index("--eye-offset-ps") + 1] = "10"
    result = run_cli(*arguments, "--eye-hysteresis-mv", "2")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["eye_left_ps"]) == pytest.approx(30.0, abs=1e-3)
    assert float(figures["eye_right_ps"]) == pytest.approx(70.0, abs=1e-3)


@pytest.mark.parametrize("change", [
    ("--data", "absent.dat"),
    ("--order", "dd0,dd1,dd2,dd9"),
    ("--data", str(CASES / "garbled_number.dat")),
])
def test_cli_fails_on_bad_input(tmp_path, change):
    arguments = cli_arguments(write_table(tmp_path / "lane.dat", build_lane()))
    arguments[arguments.index(change[0]) + 1] = change[1]
    result = run_cli(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") or "usage" in result.stderr

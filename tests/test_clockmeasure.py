from pathlib import Path

import numpy as np
import pytest

from tools import clockmeasure as cm
from tools.lanemeasure import MeasureError, Table, read_table
from tools.prbs import prbs7

CASES = Path(__file__).resolve().parent / "cases"
PRBS = prbs7(127)
VDD = 1.2
ORDER = ["dd0", "dd1", "dd2", "dd3"]

# synthetic bench on a 5 ps grid, times in ps
STEP_PS = 5
END_PS = 52000
GRID = np.arange(0, END_PS + STEP_PS, STEP_PS) * 1e-12
# pad crossing m at 30 + 100 m ps, rising for even m; the clock runs for m = 20 to 199 and 252 to 519,
# so it misses 26 periods (13 ck25 periods) while still
PAD_RUNS = [(20, 199), (252, 519)]
STREAM_SHIFT = -30
# rst_n rises midway between ck25 edges 12 and 13, so the first word starts at ck25 edge 15
RELEASE_PS = 5130
# tree 0 loads word j (samples of counted edges 8j + 2 to 8j + 9) 150 ps after counted edge 8j + 10, and
# ck312 rises 100 ps later
WORD_START = 2
WORD_LOAD = 10
# planted pulses, (column, start, stop) in ps
PULSES = [
    ("ck25", 500, 600),      # before the supplies settle
    ("ck25", 1500, 1600),    # start window
    ("ck312", 1200, 1400),   # start window
    ("ck25", 20500, 20600),  # guard after the last clock edge
    ("ck25", 22000, 22100),  # still window
    ("ck25", 25100, 25200),  # still window, just before the restart
    ("ck312", 24000, 24200),  # still window
]
ARGUMENTS = ["--vdd", str(VDD), "--order", ",".join(ORDER), "--settle-ns", "1", "--guard-ns", "1",
             "--min-still-ns", "1", "--clock-pad", "ckp,ckn", "--release-on", "rising", "--release-edges", "2"]


def running(m):
    return any(first <= m <= last for first, last in PAD_RUNS)


def wave(changes, initial, ramp_ps=20):
    """Levels that change at the given centres (ps), each by a linear ramp."""
    times, volts, level = [0.0], [initial], initial
    for centre, value in sorted(changes):
        times += [centre - ramp_ps / 2, centre + ramp_ps / 2]
        volts += [level, value]
        level = value
    times.append(END_PS)
    volts.append(level)
    return np.interp(GRID, np.array(times) * 1e-12, volts)


def source_bit(position):
    return PRBS[position % 127]


def build(flip_word=None, flip_stream=None, lanes_after=(0, 1, 2, 3), extra_count=0, pulses=PULSES, pad_runs=None,
          release_ps=RELEASE_PS, bias_ps=600):
    """Column arrays of a clock bench run whose figures are known by construction.

    ck25 rises 100 ps after pad crossing 4k and falls after crossing 4k + 2, while the clock runs.
    Stream i holds source bit 4k + i - 30 from 60 ps before ck25 edge k (at 130 + 400 k ps) to 140 ps
    after it, and its complement in between; after the restart stream i carries lane lanes_after[i].
    The tree counts only the ck25 edges that occur, plus extra_count after the stop.
    """
    runs = pad_runs or PAD_RUNS
    columns = {"time": GRID}
    columns["v(vbn)"] = np.interp(GRID, [0, bias_ps * 1e-12, END_PS * 1e-12], [0.0, 0.46, 0.46])
    crossings = [m for first, last in runs for m in range(first, last + 1)]
    pad = wave([(30 + 100 * m, 0.15 if m % 2 == 0 else -0.15) for m in crossings], -0.15)
    columns["v(ckp)"], columns["v(ckn)"] = 1.8 + pad, 1.8 - pad
    latch = wave([(46 + 100 * m, 0.2 if m % 2 == 0 else -0.2) for m in crossings], -0.2)
    columns["v(xcml.clkp)"], columns["v(xcml.clkn)"] = 2.0 + latch, 2.0 - latch
    data = wave([(100 * n, 0.3 if source_bit(n + 5) else -0.3) for n in range(1, END_PS // 100)],
                0.3 if source_bit(5) else -0.3, 40)
    columns["v(dp)"], columns["v(dn)"] = 2.3 + data / 2, 2.3 - data / 2

    counted = [k for k in range(END_PS // 400) if 4 * k in crossings]
    ck25 = [(130 + 400 * k, VDD) for k in counted] + [(330 + 400 * k, 0.0) for k in counted if 4 * k + 2 in crossings]
    stop = runs[0][1]

    for lane in range(4):
        changes = []
        for k in range(END_PS // 400 + 1):
            after = 4 * k > stop
            source = lanes_after[lane] if after else lane
            value = source_bit(4 * k + source + STREAM_SHIFT) * VDD
            if flip_stream == (lane, k):
                value = VDD - value
            changes += [(70 + 400 * k, value), (270 + 400 * k, VDD - value)]
        columns[f"v(dd{lane})"] = wave(changes, 0.0, 10)

    # the tree's count of each ck25 edge, and the ck25 edge of each count
    count_of = {k: index + (extra_count if 4 * k > stop else 0) for index, k in enumerate(counted)}
    edge_of = {count: k for k, count in count_of.items()}
    ck312, words = [], {bit: [] for bit in range(8)}
    for j in range(-3, len(counted) // 8 + 2):
        load = 8 * j + WORD_LOAD
        if load not in edge_of:
            continue
        moment = 130 + 400 * edge_of[load]
        ck312.append((moment + 250, VDD))
        if load + 4 in edge_of:
            ck312.append((130 + 400 * edge_of[load + 4] + 250, 0.0))
        for bit in range(8):
            count = 8 * j + WORD_START + bit
            value = source_bit(4 * edge_of[count] + STREAM_SHIFT) * VDD if count in edge_of else 0.0
            if flip_word == (j, bit):
                value = VDD - value
            words[bit].append((moment + 150, value))
    columns["v(ck25)"] = wave(ck25, 0.0)
    columns["v(ck312)"] = wave(ck312, 0.0)
    # each pulse inverts a level that holds across it
    for name, start, stop_ps in pulses:
        values = columns[f"v({name})"]
        shape = wave([(start, 1.0), (stop_ps, 0.0)], 0.0)
        columns[f"v({name})"] = values + (VDD - 2 * values) * shape
    for bit in range(8):
        columns[f"v(q{bit})"] = wave(words[bit], 0.0)
    columns["v(rst_n)"] = wave([(release_ps, VDD)], 0.0)
    return columns


def write_table(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.10e", header=" ".join(names),
               comments="")
    return path


def figures(tmp_path, extra=(), **options):
    path = write_table(tmp_path / "clock.dat", build(**options))
    args = cm.parser().parse_args([str(path), *ARGUMENTS, *extra])
    found = cm.measure(read_table(path), args)
    if found.missing:
        raise MeasureError("; ".join(reason for _, reason in found.missing))
    return dict(found.values)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return figures(tmp_path_factory.mktemp("clock"))


# windows and edges

def test_windows_come_from_the_pad_clock(known):
    assert known["clock_first_edge_ns"] == pytest.approx(2.03, abs=1e-3)
    assert known["clock_stop_ns"] == pytest.approx(19.93, abs=1e-3)
    assert known["clock_restart_ns"] == pytest.approx(25.23, abs=1e-3)
    assert known["lost_periods"] == 26


def test_edges_inside_the_windows_only(known):
    assert known["start_ck25_edges"] == 2
    assert known["start_ck312_edges"] == 2
    assert known["still_ck25_edges"] == 4
    assert known["still_ck312_edges"] == 2
    assert known["start_ck25_swing_mv"] == pytest.approx(1200, abs=1)


def test_count_edges_window_bounds():
    time = np.arange(0, 10001, 5) * 1e-12
    values = np.interp(time, np.array([0, 1990, 2010, 3990, 4010, 5990, 6010, 10000]) * 1e-12,
                       [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    table = Table("synthetic", ["time", "v(ck25)"], np.column_stack([time, values]))
    assert cm.count_edges(table, "ck25", VDD, (0, 10e-9)) == 3
    assert cm.count_edges(table, "ck25", VDD, (2.5e-9, 6e-9)) == 1
    assert cm.count_edges(table, "ck25", VDD, (1.9e-9, 4.1e-9)) == 2
    assert cm.count_edges(table, "ck25", VDD, (2.1e-9, 3.9e-9)) == 0
    assert cm.count_edges(table, "ck25", VDD, (6.5e-9, 10e-9)) == 0


def test_guard_sets_the_still_window(tmp_path):
    found = figures(tmp_path, ["--guard-ns", "0.3"])
    assert found["still_ck25_edges"] == 6
    found = figures(tmp_path, ["--guard-ns", "2.5"])
    assert found["still_ck25_edges"] == 2


def test_bias_settles_before_the_start_window(tmp_path, known):
    assert known["bias_settled_ns"] == pytest.approx(0.6 * 0.99, abs=0.01)
    with pytest.raises(MeasureError, match="vbn settles at 1.19 ns, after the start window"):
        figures(tmp_path, bias_ps=1200)


def test_settle_sets_the_start_window(tmp_path):
    found = figures(tmp_path, ["--settle-ns", "0.4"], bias_ps=300)
    assert found["start_ck25_edges"] == 4
    with pytest.raises(MeasureError, match="comes before the supplies"):
        figures(tmp_path, ["--settle-ns", "2.5"])


# streams and words

def test_known_run_is_clean(known):
    assert known["start_bit_errors"] == 0
    assert known["start_bits_checked"] == 127
    assert known["start_word_errors"] == 0
    assert known["start_words_checked"] == 3
    assert known["restart_bit_errors"] == 0
    assert known["restart_bits_checked"] == 236
    assert known["restart_word_errors"] == 0
    assert known["restart_words_checked"] == 6
    assert known["release_margin_ps"] == pytest.approx(200, abs=1)


def test_word_error_after_the_restart(tmp_path):
    found = figures(tmp_path, flip_word=(10, 3))
    assert (found["start_word_errors"], found["restart_word_errors"]) == (0, 1)


def test_word_error_before_the_stop(tmp_path):
    found = figures(tmp_path, flip_word=(2, 5))
    assert (found["start_word_errors"], found["restart_word_errors"]) == (1, 0)


def test_stream_error_after_the_restart(tmp_path):
    found = figures(tmp_path, flip_stream=(1, 100))
    assert found["restart_bit_errors"] == 1
    assert found["restart_word_errors"] == 0


def test_div2_in_its_other_phase_fails(tmp_path):
    found = figures(tmp_path, lanes_after=(2, 3, 0, 1))
    assert found["restart_bit_errors"] > 50


def test_tree_edge_counted_while_still_fails(tmp_path):
    found = figures(tmp_path, extra_count=1)
    assert found["restart_bit_errors"] == 0
    assert found["restart_word_errors"] > 5
    assert found["start_word_errors"] == 0


# missing and garbled inputs

def test_clock_that_never_stops(tmp_path):
    with pytest.raises(MeasureError, match="stops 0 times"):
        figures(tmp_path, pad_runs=[(20, 519)])


def test_clock_that_stops_twice(tmp_path):
    with pytest.raises(MeasureError, match="stops 2 times"):
        figures(tmp_path, pad_runs=[(20, 199), (252, 399), (452, 519)])


def test_odd_number_of_periods_still(tmp_path):
    with pytest.raises(MeasureError, match="misses 27 periods"):
        figures(tmp_path, pad_runs=[(20, 198), (253, 519)])


def measured(tmp_path, columns):
    path = write_table(tmp_path / "clock.dat", columns)
    return cm.measure(read_table(path), cm.parser().parse_args([str(path), *ARGUMENTS]))


def test_second_reset_rise_leaves_the_edges(tmp_path):
    columns = build()
    columns["v(rst_n)"] = wave([(RELEASE_PS, VDD), (9000, 0.0), (9530, VDD)], 0.0)
    found = measured(tmp_path, columns)
    assert dict(found.values)["still_ck25_edges"] == 4
    reasons = dict((names[0], reason) for names, reason in found.missing)
    assert "rises 2 times" in reasons["start_bit_errors"]
    assert "word check after the start is missing" in reasons["restart_bit_errors"]


def test_missing_column(tmp_path):
    columns = build()
    del columns["v(ck312)"]
    found = measured(tmp_path, columns)
    assert {names[0] for names, _ in found.missing} == {"bias_settled_ns", "still_ck25_edges", "start_bit_errors",
                                                       "restart_bit_errors"}
    assert all("no column 'ck312'" in reason for names, reason in found.missing if names[0] != "restart_bit_errors")


@pytest.mark.parametrize("case, message", [
    ("clock_garbled.dat", "'0.6e' is not a number"),
    ("clock_short_row.dat", "3 values where the header names 4"),
    ("clock_absent.dat", "cannot read"),
])
def test_main_fails_on_a_bad_table(case, message, capsys):
    assert cm.main([str(CASES / case), *ARGUMENTS]) == 2
    assert message in capsys.readouterr().err


def test_two_runs_join_at_the_handover(tmp_path, capsys):
    columns = build()
    split = int(np.searchsorted(GRID, 3e-9))
    first = {name: values[:split + 1] for name, values in columns.items()}
    second = {name: values[split:] for name, values in columns.items()}
    second["time"] = second["time"] - GRID[split]
    write_table(tmp_path / "first.dat", first)
    write_table(tmp_path / "second.dat", second)
    common = [str(tmp_path / "first.dat"), "--then", str(tmp_path / "second.dat"), *ARGUMENTS]
    assert cm.main([*common, "--then-at-ns", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "start_ck25_edges = 2" in lines
    assert "restart_word_errors = 0" in lines
    assert cm.main([*common, "--then-at-ns", "3.005"]) == 2
    assert "starts at 3.005 ns, where" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, capsys):
    path = write_table(tmp_path / "clock.dat", build())
    assert cm.main([str(path), *ARGUMENTS]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "still_ck25_edges = 4" in lines
    assert "restart_word_errors = 0" in lines

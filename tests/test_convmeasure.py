import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools import convmeasure as cm
from tools import treemeasure as tm
from tools.prbs import prbs7

from test_tree_source import sources

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("converter_source", ROOT / "benches" / "converter_source.py")
converter_source = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(converter_source)

PERIOD = 400e-12
VDD = 1.2
EDGE = 20e-12
STEP = 1e-12
STOP_TIME = 12e-9
# the synthetic clock pair rises at 0.4 ns + k x 400 ps, held low from the fall of cycle 3 to cycle 7
CLOCK_CYCLES = [*range(0, 4), *range(7, 29)]
START = 4.1e-9
STOP = 11.1e-9


def levels(time, transitions, first, low, high):
    """A waveform from first (0 or 1) that toggles at each transition with a linear edge of EDGE."""
    value = np.full_like(time, float(first))
    sign = -1.0 if first else 1.0
    for moment in transitions:
        value += sign * np.clip((time - moment) / EDGE + 0.5, 0, 1)
        sign = -sign
    return low + (high - low) * value


def pair(time, transitions, first):
    positive = levels(time, transitions, first, 1.85, 2.15)
    return positive, 4.0 - positive


def clock_edges(cycles=CLOCK_CYCLES):
    rises = np.array([0.4e-9 + cycle * PERIOD for cycle in cycles])
    return rises, rises + PERIOD / 2


def stream(index, count=28):
    return prbs7(4 * count)[index::4]


def stream_edges(bits):
    starts = 0.42e-9 + PERIOD * np.arange(len(bits))
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    rising = np.array([starts[index] for index in changes if bits[index]])
    falling = np.array([starts[index] for index in changes if not bits[index]])
    return np.sort(starts[changes]), rising, falling


def expected(index):
    _, rising, falling = stream_edges(stream(index))
    inside = lambda moments: int(np.count_nonzero((moments > START) & (moments < STOP)))  # noqa: E731
    return inside(rising), inside(falling)


def bench_table(clock_rise=280e-12, clock_fall=290e-12, data_delays=None, ck25=None):
    """A converter bench table with known delays: data_delays[n] is (rising, falling) of data converter n."""
    data_delays = data_delays or [(280e-12, 290e-12)] * 4
    time = np.arange(0, STOP_TIME, STEP)
    columns = {}
    rises, falls = clock_edges()
    columns["v(ckp)"], columns["v(ckn)"] = pair(time, np.sort(np.concatenate([rises, falls])), 0)
    out = np.sort(np.concatenate([rises + clock_rise, falls + clock_fall]))
    columns["v(ck25)"] = ck25(time) if ck25 else levels(time, out, 0, 0.0, VDD)
    for index, (rise_delay, fall_delay) in enumerate(data_delays):
        bits = stream(index)
        edges, rising, falling = stream_edges(bits)
        columns[f"v(d{index}p)"], columns[f"v(d{index}n)"] = pair(time, edges, bits[0])
        out = np.sort(np.concatenate([rising + rise_delay, falling + fall_delay]))
        columns[f"v(dd{index})"] = levels(time, out, bits[0], 0.0, VDD)
    names = ["time", *columns]
    return tm.Table("bench.dat", names, np.column_stack([time, *columns.values()]))


def measure(table):
    return cm.measure(table, VDD, START, STOP, [expected(index) for index in range(4)])


# known answers

def test_known_delays_matching_and_high_phase():
    figures = measure(bench_table(data_delays=[(270e-12, 300e-12)] * 4))
    assert figures["c2c_clock_rise_ps"] == pytest.approx(280, abs=0.5)
    assert figures["c2c_clock_fall_ps"] == pytest.approx(290, abs=0.5)
    assert figures["c2c_mismatch_ps"] == pytest.approx(10, abs=0.5)
    assert figures["c2c_skew_ps"] == pytest.approx(-30, abs=0.5)
    assert figures["ck25_high_min_ps"] == pytest.approx(210, abs=0.5)
    assert figures["ck25_high_max_ps"] == pytest.approx(210, abs=0.5)
    assert figures["ck25_cycles"] == 18
    assert figures["c2c_edges"] == sum(sum(expected(index)) for index in range(4))
    assert figures["ck25_stopped_edges"] == 0
    assert figures["ck25_stopped_max_pct"] < 1


def test_a_clock_twice_as_fast_shows_in_every_figure():
    figures = measure(bench_table(clock_rise=140e-12, clock_fall=145e-12))
    assert figures["c2c_clock_rise_ps"] == pytest.approx(140, abs=0.5)
    assert figures["c2c_clock_fall_ps"] == pytest.approx(145, abs=0.5)
    assert figures["c2c_mismatch_ps"] == pytest.approx(145, abs=0.5)
    assert figures["ck25_high_min_ps"] == pytest.approx(205, abs=0.5)


def test_worst_converter_in_both_orders():
    delays = [(280e-12, 290e-12), (280e-12, 290e-12), (280e-12, 290e-12), (296e-12, 277e-12)]
    for order in (delays, delays[::-1]):
        figures = measure(bench_table(data_delays=order))
        assert figures["c2c_mismatch_ps"] == pytest.approx(16, abs=0.5)
        assert figures["c2c_skew_ps"] == pytest.approx(19, abs=0.5)


def test_skew_keeps_the_sign_of_the_worst():
    early = {True: np.array([250e-12]), False: np.array([290e-12])}
    late = {True: np.array([300e-12]), False: np.array([270e-12])}
    assert cm.rise_fall_skew([early, late]) == pytest.approx(-40e-12)
    assert cm.rise_fall_skew([late, early]) == pytest.approx(-40e-12)
    assert cm.rise_fall_skew([late]) == pytest.approx(30e-12)
    with pytest.raises(tm.MeasureError):
        cm.rise_fall_skew([])


def test_least_and_greatest_high_phase_in_both_orders():
    rises = np.array([0, 400, 800, 1200]) * 1e-12
    phases = np.array([190, 230, 205, 215]) * 1e-12
    assert cm.high_phases(rises, rises + phases, 0, 1e-9) == pytest.approx(phases[:3])
    assert cm.high_phases(rises, rises + phases[::-1], 0, 1e-9) == pytest.approx(phases[::-1][:3])
    assert cm.high_phases(rises, rises + phases, 300e-12, 900e-12) == pytest.approx(phases[1:3])


def test_a_swapped_edge_gives_the_low_phase():
    rises, falls = clock_edges(range(10))
    falls = falls + 15e-12
    assert cm.high_phases(rises, falls, 0, 3e-9) == pytest.approx(215e-12)
    assert cm.high_phases(falls, rises, 0, 3e-9) == pytest.approx(185e-12)


def test_a_missing_or_doubled_fall_fails():
    rises = np.array([0, 400, 800, 1200]) * 1e-12
    with pytest.raises(tm.MeasureError):
        cm.high_phases(rises, np.array([200, 1000, 1400]) * 1e-12, 0, 1e-9)
    with pytest.raises(tm.MeasureError):
        cm.high_phases(rises, np.array([200, 300, 600, 1000, 1400]) * 1e-12, 0, 1e-9)
    with pytest.raises(tm.MeasureError):
        cm.high_phases(rises, rises + 200e-12, 0, 1.3e-9)
    with pytest.raises(tm.MeasureError):
        cm.high_phases(rises, rises + 200e-12, 300e-12, 500e-12)


# the held clock

def test_an_oscillation_while_held_is_counted():
    rises, falls = clock_edges()
    out = np.sort(np.concatenate([rises + 280e-12, falls + 290e-12, [2.6e-9, 2.7e-9, 2.8e-9, 2.9e-9]]))
    figures = measure(bench_table(ck25=lambda time: levels(time, out, 0, 0.0, VDD)))
    assert figures["ck25_stopped_edges"] == 4
    assert figures["ck25_stopped_max_pct"] == pytest.approx(100)


def test_a_clock_held_at_mid_rail_shows_its_level():
    rises, falls = clock_edges()
    out = np.sort(np.concatenate([rises + 280e-12, falls + 290e-12]))

    def ck25(time):
        wave = levels(time, out, 0, 0.0, VDD)
        return np.where((time > 2.5e-9) & (time < 3.3e-9), 0.55, wave)

    figures = measure(bench_table(ck25=ck25))
    assert figures["ck25_stopped_edges"] == 0
    assert figures["ck25_stopped_max_pct"] == pytest.approx(100 * 0.55 / VDD, abs=0.5)


def test_a_clock_that_never_stops_fails():
    table = bench_table()
    time = table.time
    rises, falls = clock_edges(range(29))
    positive, negative = pair(time, np.sort(np.concatenate([rises, falls])), 0)
    table.data[:, table.names.index("v(ckp)")] = positive
    table.data[:, table.names.index("v(ckn)")] = negative
    with pytest.raises(tm.MeasureError):
        measure(table)


# missing and garbled inputs

def test_an_edge_count_off_by_one_fails():
    counts = [expected(index) for index in range(4)]
    counts[2] = (counts[2][0], counts[2][1] + 1)
    with pytest.raises(tm.MeasureError):
        cm.measure(bench_table(), VDD, START, STOP, counts)
    with pytest.raises(tm.MeasureError):
        cm.measure(bench_table(), VDD, START, STOP, counts[:3])


def test_an_inverted_data_converter_fails():
    table = bench_table()
    column = table.names.index("v(dd1)")
    table.data[:, column] = VDD - table.data[:, column]
    with pytest.raises(tm.MeasureError):
        measure(table)


def test_a_window_past_the_run_fails():
    with pytest.raises(tm.MeasureError):
        cm.measure(bench_table(), VDD, START, STOP_TIME - 300e-12, [expected(index) for index in range(4)])
    with pytest.raises(tm.MeasureError):
        cm.measure(bench_table(), VDD, STOP, START, [expected(index) for index in range(4)])


def test_main_prints_figures_and_fails_on_bad_inputs(tmp_path, capsys):
    table = bench_table()
    path = tmp_path / "converter.dat"
    np.savetxt(path, table.data, header=" ".join(table.names), comments="")
    good = tmp_path / "good.log"
    good.write_text("Circuit: converter bench\nNo. of Data Rows : 12000\n")
    edges = [f"{rising}/{falling}" for rising, falling in (expected(index) for index in range(4))]
    window = ["--start-ns", "4.1", "--stop-ns", "11.1"]
    assert cm.main([str(path), "--log", str(good), "--vdd", "1.2", *window, "--edges", *edges]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ck25_high_min_ps"]) == pytest.approx(210, abs=0.5)

    failed = CASES / "converter_failed_op.log"
    assert cm.main([str(path), "--log", str(failed), "--vdd", "1.2", *window, "--edges", *edges]) == 1
    assert cm.main([str(CASES / "converter_garbled.dat"), "--vdd", "1.2", *window, "--edges", *edges]) == 1
    keep = [index for index, name in enumerate(table.names) if name != "v(ck25)"]
    np.savetxt(path, table.data[:, keep], header=" ".join(table.names[index] for index in keep), comments="")
    assert cm.main([str(path), "--vdd", "1.2", *window, "--edges", *edges]) == 1
    assert cm.main([str(tmp_path / "absent.dat"), "--vdd", "1.2", *window, "--edges", *edges]) == 1
    with pytest.raises(SystemExit):
        cm.main([str(path), "--vdd", "1.2", *window, "--edges", "32-32", *edges[1:]])
    with pytest.raises(SystemExit):
        cm.main([str(path), "--vdd", "1.2", *window, "--edges", *edges[:3]])


# stimulus

def test_committed_include_equals_the_generator():
    assert (ROOT / "benches" / "converter_source.inc").read_text() == converter_source.include_text()


def test_every_stream_covers_a_whole_prbs7_period_in_the_window():
    start, stop = converter_source.measured_window()
    assert stop - start == pytest.approx(127 * PERIOD)
    assert stop < converter_source.stop_time() - tm.MAX_CONVERTER_DELAY
    assert f"tran 10p {converter_source.stop_time() * 1e9:g}n" in (ROOT / "benches" / "converter.sp").read_text()
    for index in range(4):
        bits = converter_source.stream_bits(index)
        assert bits == prbs7(4 * len(bits))[index::4]
        assert converter_source.expected_edges(index, start, stop) == (32, 32)


def test_clock_stops_low_and_restarts_in_step_with_the_bits():
    held, restart = converter_source.clock_stop()
    found = sources(converter_source.include_text())
    times, volts = found["vsckp"]
    grid = np.arange(0.3e-9, 12e-9, 0.1e-12)
    wave = np.interp(grid, times, volts)
    crossings = grid[1:][np.diff(np.sign(wave)) != 0]
    gaps = np.diff(crossings)
    assert np.count_nonzero(gaps > 1e-9) == 1
    assert crossings[np.argmax(gaps)] == pytest.approx(held, abs=0.5e-12)
    assert crossings[np.argmax(gaps) + 1] == pytest.approx(restart, abs=0.5e-12)
    assert np.interp(held + 1e-9, times, volts) == pytest.approx(-0.15)
    cycles = (restart - 0.38e-9) / PERIOD
    assert cycles == pytest.approx(round(cycles))
    assert restart < converter_source.measured_window()[0] - 3e-9
    _, negative = found["vsckn"]
    assert negative == pytest.approx(-volts)

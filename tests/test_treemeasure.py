from pathlib import Path

import numpy as np
import pytest

from tools import treemeasure as tm

CASES = Path(__file__).parent / "cases"


def ramp_table(tmp_path, columns, stop=10e-9, step=1e-12):
    time = np.arange(0, stop, step)
    names = ["time", *columns]
    data = np.column_stack([time, *[columns[name](time) for name in columns]])
    path = tmp_path / "table.dat"
    np.savetxt(path, data, header=" ".join(names), comments="")
    return tm.read_table(path)


def square(period, delay, vdd=1.2, edge=20e-12):
    """A clock of the given period whose rising crossings lie at delay + k x period."""
    def wave(time):
        phase = np.mod(time - delay + edge / 2, period)
        up = np.clip(phase / edge, 0, 1)
        down = np.clip((phase - period / 2) / edge, 0, 1)
        return vdd * (up - down)
    return wave


# crossings

def test_crossings_of_a_known_clock():
    time = np.arange(0, 2e-9, 1e-12)
    wave = square(400e-12, 130e-12)(time)
    rises = tm.crossings(time, wave, 0.6, 0.12, True)
    falls = tm.crossings(time, wave, 0.6, 0.12, False)
    assert rises == pytest.approx(130e-12 + 400e-12 * np.arange(rises.size), abs=0.5e-12)
    assert falls == pytest.approx(330e-12 + 400e-12 * np.arange(falls.size), abs=0.5e-12)


def test_ripple_inside_the_band_is_no_crossing():
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.6 + 0.05 * np.sin(2 * np.pi * 20e9 * time)
    assert tm.crossings(time, wave, 0.6, 0.12).size == 0


# margins

def test_margins_known_and_in_both_orders():
    clock = np.array([0, 400, 800, 1200]) * 1e-12
    events = np.array([550, 1000]) * 1e-12
    setup, hold = tm.margins(events, clock, "test")
    assert setup == pytest.approx(200e-12)
    assert hold == pytest.approx(150e-12)
    assert tm.margins(events[::-1], clock, "test") == (setup, hold)


def test_margins_without_a_clock_edge_after_fail():
    with pytest.raises(tm.MeasureError):
        tm.margins([900e-12], [0, 400e-12, 800e-12], "test")
    with pytest.raises(tm.MeasureError):
        tm.margins([], [0, 400e-12], "test")


# converters

def test_converter_delays_and_mismatch(tmp_path):
    period = 800e-12
    table = ramp_table(tmp_path, {
        "v(inp)": lambda t: square(period, 1e-9, 0.3)(t),
        "v(inn)": lambda t: 0.3 - square(period, 1e-9, 0.3)(t),
        "v(out)": lambda t: np.maximum(square(period, 1.27e-9)(t), square(period, 1.3e-9)(t)),
    })
    delays = tm.converter_delays(table, "inp", "inn", "out", 1.2, 2e-9)
    assert delays[True] == pytest.approx(270e-12, abs=1e-12)
    assert delays[False] == pytest.approx(300e-12, abs=1e-12)


def test_converter_that_never_follows_fails(tmp_path):
    table = ramp_table(tmp_path, {
        "v(inp)": square(800e-12, 1e-9, 0.3),
        "v(inn)": lambda t: 0.3 - square(800e-12, 1e-9, 0.3)(t),
        "v(out)": lambda t: np.zeros_like(t),
    })
    with pytest.raises(tm.MeasureError):
        tm.converter_delays(table, "inp", "inn", "out", 1.2, 2e-9)


def test_mismatch_is_the_worst_edge_in_both_orders():
    clock = {True: np.array([270e-12, 272e-12]), False: np.array([280e-12])}
    data = [{True: np.array([275e-12, 262e-12]), False: np.array([281e-12])},
            {True: np.array([271e-12]), False: np.array([301e-12, 279e-12])}]
    assert tm.converter_mismatch(data, clock) == pytest.approx(21e-12)
    flipped = [{True: values[True][::-1], False: values[False][::-1]} for values in data[::-1]]
    assert tm.converter_mismatch(flipped, clock) == pytest.approx(21e-12)


# release

def test_release_edge_and_guard():
    falls = np.array([200, 600, 1000]) * 1e-12
    assert tm.release_edge(380e-12, falls) == 1
    with pytest.raises(tm.MeasureError):
        tm.release_edge(560e-12, falls)
    with pytest.raises(tm.MeasureError):
        tm.release_edge(1100e-12, falls)


def test_release_sample_follows_the_source_map():
    ck25 = 1e-9 + 400e-12 * np.arange(12)
    # the sample edges start one ck25 edge late, as at ss_hot where the clock chain is longer
    sources = ck25[1:10]
    assert tm.release_sample(sources, ck25[4]) == 3
    assert tm.release_sample(ck25[0:9], ck25[4]) == 4
    with pytest.raises(tm.MeasureError):
        tm.release_sample(sources, ck25[0])
    with pytest.raises(tm.MeasureError):
        tm.release_sample(np.concatenate([sources, sources[3:4]]), ck25[4])


# words

def stream_case(count=64, seed=5):
    return np.random.default_rng(seed).integers(0, 2, count)


def words_of(stream, lasts):
    return [list(stream[last - 7:last + 1]) for last in lasts]


def test_whole_words_pass_and_report_the_boundary():
    stream = stream_case()
    edges = np.arange(stream.size) * 400e-12
    lasts = [20, 28, 36]
    loads = edges[lasts] + 300e-12
    check = tm.check_words(stream, edges, loads, words_of(stream, lasts), 7, boundary=13, update=150e-12)
    assert (check.errors, check.words, check.boundary) == (0, 3, 13)


def test_word_slipped_by_one_bit_fails():
    stream = stream_case()
    edges = np.arange(stream.size) * 400e-12
    lasts = [20, 28, 36]
    loads = edges[lasts] + 300e-12
    slipped = words_of(stream, [last + 1 for last in lasts])
    assert tm.check_words(stream, edges, loads, slipped, 7, boundary=13, update=150e-12).errors == 3


def test_reversed_bit_order_fails():
    stream = stream_case()
    edges = np.arange(stream.size) * 400e-12
    lasts = [20, 28]
    loads = edges[lasts] + 300e-12
    reversed_words = [word[::-1] for word in words_of(stream, lasts)]
    assert tm.check_words(stream, edges, loads, reversed_words, 7, boundary=13, update=150e-12).errors == 2


def test_boundary_one_cycle_late_fails_every_word():
    stream = stream_case()
    edges = np.arange(stream.size) * 400e-12
    lasts = [21, 29]
    loads = edges[lasts] + 300e-12
    check = tm.check_words(stream, edges, loads, words_of(stream, lasts), 7, boundary=13, update=150e-12)
    assert check.boundary == 14
    assert check.errors == 2


def test_no_words_fail():
    with pytest.raises(tm.MeasureError):
        tm.check_words(stream_case(), np.arange(64) * 400e-12, np.array([]), [], 7)


# inputs

@pytest.mark.parametrize("name", ["tree_empty.dat", "tree_garbled.dat", "tree_backwards.dat", "tree_not_finite.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(tm.MeasureError):
        tm.read_table(CASES / name)


def test_missing_table_and_column(tmp_path):
    with pytest.raises(tm.MeasureError):
        tm.read_table(tmp_path / "absent.dat")
    table = ramp_table(tmp_path, {"v(a)": lambda t: t})
    with pytest.raises(tm.MeasureError):
        table.column("b")


def test_log_with_a_failed_step_fails(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Circuit: tree\nNo. of Data Rows : 6432\n")
    tm.check_log(good)
    recovered = tmp_path / "recovered.log"
    recovered.write_text("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n")
    tm.check_log(recovered)
    recovered.write_text("Warning: singular matrix:  check nodes x and y\nWarning: Dynamic gmin stepping failed\n"
                         "Warning: True gmin stepping failed\nNote: Source stepping completed\n")
    tm.check_log(recovered)
    recovered.write_text("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                         "Warning: source stepping failed\nNote: Transient op started\n"
                         "Note: Transient op finished successfully\n")
    tm.check_log(recovered)
    for line in ("doAnalyses: TRAN:  Timestep too small", "Warning: singular matrix:  check node x",
                 "Error: no such vector xdeser.xtree.rst",
                 "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed",
                 "Warning: source stepping failed\nNote: Transient op started\nWarning: Transient op failed",
                 "Note: Source stepping completed\nWarning: Dynamic gmin stepping failed"):
        bad = tmp_path / "bad.log"
        bad.write_text(f"Circuit: tree\n{line}\n")
        with pytest.raises(tm.MeasureError):
            tm.check_log(bad)


# chains

def test_chain_delay_of_a_prbs_stream():
    stream = stream_case(80, seed=3)
    edges = np.flatnonzero(np.diff(stream) > 0) * 400e-12 + 1e-9
    assert tm.chain_delay(edges, edges + 517e-12) == pytest.approx(517e-12, abs=1e-12)
    assert tm.chain_delay(edges, edges + 83e-12) == pytest.approx(83e-12, abs=1e-12)


def test_chain_without_a_common_delay_fails():
    rng = np.random.default_rng(1)
    inputs = np.sort(rng.uniform(0, 20e-9, 30))
    outputs = np.sort(rng.uniform(0, 20e-9, 30))
    with pytest.raises(tm.MeasureError):
        tm.chain_delay(inputs, outputs)


def test_source_edges_take_the_chain_nearest_the_reference():
    sources = 1e-9 + 400e-12 * np.arange(20)
    clock = sources[3:15] + 470e-12
    found = tm.source_edges(clock, sources, reference=480e-12)
    assert found == pytest.approx(sources[3:15])
    # the same edges with a reference a period shorter pair each clock edge with the next source edge
    assert tm.source_edges(clock, sources, reference=80e-12) == pytest.approx(sources[4:16])


def test_sample_sources_leave_out_runts_before_settle():
    sources = 1e-9 + 400e-12 * np.arange(20)
    clock = np.sort(np.concatenate([[1.236e-9], sources[3:15] + 470e-12]))
    edges, found = tm.sample_sources(clock, sources, 480e-12, settle=2.0e-9)
    assert edges[0] > 2.0e-9
    assert found == pytest.approx(sources[3:15])
    # the same runt after settle has no source edge
    with pytest.raises(tm.MeasureError):
        tm.sample_sources(clock, sources, 480e-12, settle=1.0e-9)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import search_table  # noqa: E402
from search_table import BenchError, read_table, run_search, write_table  # noqa: E402


def window(hi_edge, lo_edge, hi_flips=(), lo_flips=()):
    """ofs_hi high below hi_edge, ofs_lo high from lo_edge, with single codes inverted."""
    rows = []
    for code in range(64):
        hi = int(code < hi_edge) ^ int(code in hi_flips)
        lo = int(code >= lo_edge) ^ int(code in lo_flips)
        rows.append((code, hi, lo))
    return rows


def result(code, edge_hi, edge_lo, status):
    return (code, edge_hi, edge_lo, status)


def search(rows):
    found = run_search(rows)
    assert not found.lit
    return (found.code, found.edge_hi, found.edge_lo, found.status)


# known windows

def test_centred_window():
    assert search(window(30, 35)) == result(32, 30, 35, "ok")


def test_off_centre_window_low():
    assert search(window(9, 15)) == result(12, 9, 15, "ok")


def test_off_centre_window_high():
    assert search(window(50, 57)) == result(53, 50, 57, "ok")


def test_mean_is_rounded_down():
    assert search(window(11, 14))[0] == 12
    assert search(window(11, 15))[0] == 13


def test_narrowest_window():
    assert search(window(40, 41)) == result(40, 40, 41, "ok")


# edges beyond the code range

def test_ofs_hi_never_falls_fails():
    assert search(window(64, 70)) == result(32, 64, 64, "hi_edge")


def test_ofs_lo_high_at_code_0_fails():
    assert search(window(-8, 0)) == result(32, 0, 0, "lo_edge")


# windows cut by an end of the range, the missing edge taken one code past it

@pytest.mark.parametrize("hi_edge, code", [(62, 63), (61, 62), (58, 61)])
def test_window_cut_at_code_63(hi_edge, code):
    assert search(window(hi_edge, 66)) == result(code, hi_edge, 64, "ok")


@pytest.mark.parametrize("hi_edge", [63, 57, 40])
def test_window_cut_at_code_63_outside_its_widths_fails(hi_edge):
    assert search(window(hi_edge, 70)) == result(32, hi_edge, 64, "lo_edge")


@pytest.mark.parametrize("lo_edge, code", [(2, 0), (3, 1), (6, 2)])
def test_window_cut_at_code_0(lo_edge, code):
    assert search(window(-3, lo_edge)) == result(code, 0, lo_edge, "ok")


@pytest.mark.parametrize("lo_edge", [1, 7, 30])
def test_window_cut_at_code_0_outside_its_widths_fails(lo_edge):
    assert search(window(-4, lo_edge)) == result(32, 0, lo_edge, "hi_edge")


def test_swapped_flags_fail():
    rows = [(code, lo, hi) for code, hi, lo in window(30, 35)]
    assert search(rows)[3] != "ok"


# non-monotonic rows

def test_glitch_off_the_search_path_is_not_seen():
    assert search(window(30, 35, hi_flips={45}, lo_flips={5})) == result(32, 30, 35, "ok")


def test_glitch_on_the_search_path_moves_the_edge():
    # the first probe at code 32 reads ofs_hi high, so the search looks above it
    assert search(window(30, 35, hi_flips={32})) == result(34, 33, 35, "ok")


def test_ofs_lo_glitch_seen_by_the_hi_search_fails():
    assert search(window(30, 35, lo_flips={16})) == result(32, 30, 35, "window")


def test_ofs_hi_glitch_seen_by_the_lo_search_fails():
    assert search(window(30, 35, hi_flips={48})) == result(32, 30, 35, "window")


def test_inverted_window_fails():
    assert search(window(36, 33))[3] == "window"


# table files

def test_table_file_round_trip(tmp_path):
    rows = window(20, 26)
    write_table(rows, tmp_path / "table.txt")
    assert read_table(tmp_path / "table.txt") == rows
    assert (tmp_path / "table.txt").read_text().splitlines()[21] == "21 0 0"


def test_command_line(tmp_path, capsys):
    write_table(window(20, 26), tmp_path / "table.txt")
    search_table.main([str(tmp_path / "table.txt")])
    printed = capsys.readouterr().out
    assert "search_code = 23\n" in printed
    assert "search_edge_hi = 20\n" in printed
    assert "search_edge_lo = 26\n" in printed
    assert "search_failed = 0\n" in printed


@pytest.mark.parametrize("rows", [
    window(30, 35)[:63],
    window(30, 35) + [(64, 0, 1)],
    [(code, hi, 2 if code == 40 else lo) for code, hi, lo in window(30, 35)],
    [(63 - code, hi, lo) for code, hi, lo in window(30, 35)],
    [(code, hi) for code, hi, lo in window(30, 35)],
    [(code, 0.5, lo) for code, hi, lo in window(30, 35)],
])
def test_bad_tables_are_refused(rows):
    with pytest.raises(ValueError):
        run_search(rows)


def test_garbled_file_is_refused(tmp_path):
    with pytest.raises(ValueError):
        read_table(ROOT / "tests/cases/logic_table_garbled.txt")
    with pytest.raises(OSError):
        read_table(tmp_path / "missing.txt")


def test_bench_refuses_a_short_file(tmp_path):
    (tmp_path / "short.txt").write_text("".join(f"{code} 1 0\n" for code in range(40)))
    with pytest.raises(BenchError):
        search_table.SearchBench(tmp_path / "bench").run_file(tmp_path / "short.txt")

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import training_plot  # noqa: E402
from search_table import BenchError  # noqa: E402

CASE = ROOT / "tests/cases/logic_training_trace.log"


def test_trace_of_a_known_run():
    run = training_plot.read_trace(CASE)
    assert [entry["state"] for entry in run.states] == [0, 1, 2, 3, 4, 5, 6]
    assert run.codes[0] == (0.0, 0, 0, 0)
    assert run.codes[3] == (10.571, 0, 1, 0)
    assert run.codes[4] == (31.071, 32, 0, 1)
    assert [code for _, code, _, _ in run.codes] == [0, 32, 0, 0, 32, 32, 32]


def test_steps_hold_the_last_value():
    assert training_plot.steps([(1.0, 5), (2.0, 7)], 3.0) == ([1.0, 2.0, 3.0], [5, 7, 7])
    with pytest.raises(BenchError):
        training_plot.steps([], 3.0)


def test_plot_is_written(tmp_path):
    out = tmp_path / "trace.png"
    training_plot.draw(training_plot.read_trace(CASE), out, "known run")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < out.stat().st_size < 100_000


def test_log_without_a_code_trace_is_refused(tmp_path):
    text = "".join(line for line in CASE.read_text().splitlines(keepends=True) if " code " not in line)
    (tmp_path / "old.log").write_text(text)
    with pytest.raises(BenchError, match="no code and flag trace"):
        training_plot.read_trace(tmp_path / "old.log")


def test_code_trace_running_backwards_is_refused(tmp_path):
    (tmp_path / "back.log").write_text(CASE.read_text().replace("trace 31.071 code", "trace 9.000 code"))
    with pytest.raises(BenchError, match="backwards"):
        training_plot.read_trace(tmp_path / "back.log")


@pytest.mark.parametrize("old, new", [("flags 1 0", "flags 1"), ("final_code = 32\n", "")])
def test_garbled_or_cut_log_is_refused(tmp_path, old, new):
    (tmp_path / "bad.log").write_text(CASE.read_text().replace(old, new, 1))
    with pytest.raises(BenchError):
        training_plot.read_trace(tmp_path / "bad.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        training_plot.main([str(tmp_path / "missing.log"), "--out", str(tmp_path / "out.png")])

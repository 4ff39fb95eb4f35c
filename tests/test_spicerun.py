import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import spicerun  # noqa: E402
from tools.spicerun import SpiceError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# logs
def test_clean_log_passes():
    spicerun.check_log((CASES / "offset_clean.log").read_text())


def test_operating_point_rescued_by_true_gmin_passes():
    # gmin stepping fails first and true gmin stepping completes: a valid operating point
    text = (CASES / "offset_recovered_op.log").read_text()
    assert "gmin stepping failed" in text
    spicerun.check_log(text)


def test_unrescued_operating_point_fails():
    text = (CASES / "offset_recovered_op.log").read_text().replace("True gmin stepping completed", "True gmin stepping failed")
    with pytest.raises(SpiceError, match="1 of 2"):
        spicerun.check_log(text)


def test_failed_transient_operating_point_fails():
    with pytest.raises(SpiceError, match="source stepping failed|timestep too small"):
        spicerun.check_log((CASES / "offset_nan_op.log").read_text())


def test_operating_point_left_singular_fails():
    text = (CASES / "offset_failed_op.log").read_text()
    assert "singular matrix" in text
    with pytest.raises(SpiceError, match="aborted"):
        spicerun.check_log(text)


def test_exit_code_and_marker():
    text = (CASES / "offset_clean.log").read_text()
    with pytest.raises(SpiceError, match="exit 1"):
        spicerun.check_log(text, returncode=1)
    with pytest.raises(SpiceError, match="no 'marker_v = ' line"):
        spicerun.check_log(text, marker="marker_v = ")
    spicerun.check_log(text + "\nmarker_v = 1\n", marker="marker_v = ")


def test_run_started_takes_the_second_start(tmp_path, monkeypatch):
    seen = []

    def fake(folder, name, text, marker=None):
        seen.append((name, text))
        if text == "first":
            raise SpiceError(f"{name}: gmin stepping failed")
        return "log"

    assert spicerun.run_started(tmp_path, "lane", lambda start: start, ["first", "second"], report=lambda _: None,
                                runner=fake) == "log"
    assert seen == [("lane", "first"), ("lane_start1", "second")]


def test_run_started_fails_from_every_start(tmp_path, monkeypatch):
    def fake(folder, name, text, marker=None):
        raise SpiceError(f"{name}: no convergence")

    monkeypatch.setattr(spicerun, "run", fake)
    with pytest.raises(SpiceError, match="lane: no convergence; lane_start1: no convergence"):
        spicerun.run_started(tmp_path, "lane", lambda start: start, ["a", "b"], report=lambda _: None)


@pytest.mark.parametrize("failing, used", [((), 1), (("first",), 2), (("first", "second"), 3)])
def test_run_counted_counts_the_starts(tmp_path, failing, used):
    def fake(folder, name, text, marker=None):
        if text in failing:
            raise SpiceError(f"{name}: timestep too small")
        return f"log of {name}"

    text, starts = spicerun.run_counted(tmp_path, "lane", lambda start: start, ["first", "second", "third"],
                                        report=lambda _: None, runner=fake)
    assert starts == used
    assert text == ("log of lane" if used == 1 else f"log of lane_start{used - 1}")


def test_run_counted_fails_from_every_start(tmp_path):
    def fake(folder, name, text, marker=None):
        raise SpiceError(f"{name}: no convergence")

    with pytest.raises(SpiceError, match="lane_start1: no convergence"):
        spicerun.run_counted(tmp_path, "lane", lambda start: start, ["a", "b"], report=lambda _: None, runner=fake)


# operating point read back
def test_read_op_known_divider():
    voltages = spicerun.read_op(CASES / "op_divider.raw")
    assert voltages == {"in": 1.0, "x": 0.0, "x1.n1": 0.5}


def test_read_op_garbled_and_missing(tmp_path):
    text = (CASES / "op_divider.raw").read_text()
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("5.000000000000000e-01", "5.0e-01x"))
    with pytest.raises(SpiceError, match="not a number"):
        spicerun.read_op(bad)
    bad.write_text(text.replace("\t-5.000000000000000e-04\n", ""))
    with pytest.raises(SpiceError, match="4 variables announced"):
        spicerun.read_op(bad)
    bad.write_text(text.replace("5.000000000000000e-01", "nan"))
    with pytest.raises(SpiceError, match=r"v\(x1.n1\) is nan"):
        spicerun.read_op(bad)
    with pytest.raises(SpiceError, match="cannot read"):
        spicerun.read_op(tmp_path / "missing.raw")
    bad.write_text("")
    with pytest.raises(SpiceError, match="not an ASCII raw file"):
        spicerun.read_op(bad)


def test_cards_leave_out_internal_and_skipped_nodes():
    voltages = {"a": 1.0, "x1.q#base": 0.8, "b": 0.25, **{f"n{index}": index for index in range(9)}}
    text = spicerun.cards(voltages, skip=["b"])
    lines = text.splitlines()
    assert all(line.startswith(".nodeset ") for line in lines)
    assert "v(a)=1 " in text and "v(n8)=8" in text and "#" not in text and "v(b)" not in text
    assert len(lines) == 2 and sum(line.count("=") for line in lines) == 10
    assert spicerun.cards({"a": 0.5}, ".ic") == ".ic v(a)=0.5"
    with pytest.raises(SpiceError):
        spicerun.cards({"a": 1.0}, skip=["a"])
    with pytest.raises(SpiceError):
        spicerun.cards({"a": 1.0}, ".option")


# retry lines
@pytest.mark.parametrize("message, note", [
    ("/run/sd1.log: doAnalyses: TRAN:  Timestep too small; time = 4.91844e-09", "sd1.log: time step too small"),
    ("/run/trim.log: 1 of 64 operating points failed gmin and source stepping", "trim.log: no operating point"),
    ("null failed from every start: /run/null.log: dc simulation(s) aborted; /run/null_start1.log: op failed",
     "null.log, null_start1.log: no operating point"),
    ("/run/data0.log: tran simulation(s) aborted", "data0.log: analysis stopped"),
    ("/run/data0.log: no '# done' line", "data0.log: failed"),
])
def test_attempt_note_names_the_log_and_cause(message, note):
    assert spicerun.attempt_note(SpiceError(message)) == note


def test_retry_line_passes_signoff_error_scan(tmp_path):
    lines = []

    def fake(folder, name, text, marker=None):
        if text == "first":
            raise SpiceError(f"/run/{name}.log: doAnalyses: TRAN:  Timestep too small; time = 1e-09")
        return "log"

    spicerun.run_started(tmp_path, "sd1", lambda start: start, ["first", "second"], report=lines.append, runner=fake)
    assert lines == ["retry sd1 from another start (sd1.log: time step too small)"]
    assert not re.search(r"Timestep too small|simulation\(s\) aborted|interrupted due to error|^\s*(Error|error:)",
                         lines[0])

import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import offset as bench  # noqa: E402
from tools.offset import OffsetError  # noqa: E402
from tools.sdsearch import Edges, SearchError, limit_segments, starts_ns  # noqa: E402


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header"), ("SIGNOFF_NETLIST", "netlist"),
                        ("SIGNOFF_VDDL", "1.2")):
        monkeypatch.setenv(name, value)
    return tmp_path


class Sample:
    """Stands in for the trim, the residual and the limit check, recording how each was called."""

    def __init__(self, code=37, limits=(True, False, 4.25, None), fails=None):
        self.code, self.limits, self.fails = code, limits, fails
        self.calls = []

    def trim(self, folder, header, netlist, vddl):
        self.calls.append(("trim",))
        return types.SimpleNamespace(code=self.code, edges=(35, 40), status="ok")

    def residual(self, folder, header, netlist, vddl, found):
        self.calls.append(("residual", found.code))
        if self.fails == "residual":
            raise OffsetError("no operating point for the data transients")
        return 1.5e-3, 1.2e-3, -0.3e-3, 0.8e-3, 0.25

    def check(self, folder, header, netlist, vddl, code):
        self.calls.append(("limits", code))
        if self.fails == "limits":
            raise OffsetError("signal-detect limits at code 37: the transient ended early")
        return self.limits


def run_main(monkeypatch, sample, capsys):
    monkeypatch.setattr(bench, "trim_sample", sample.trim)
    monkeypatch.setattr(bench, "residual_sample", sample.residual)
    monkeypatch.setattr(bench, "limits_sample", sample.check)
    status = bench.main([])
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_one_trim_serves_residual_and_limits(monkeypatch, signoff_environment, capsys):
    sample = Sample()
    status, figures = run_main(monkeypatch, sample, capsys)
    assert status == 0
    assert sample.calls == [("trim",), ("residual", 37), ("limits", 37)]
    assert figures["trim_code"] == "37"
    assert float(figures["residual_abs_mv"]) == pytest.approx(0.3)
    assert float(figures["residual_mv"]) == pytest.approx(-0.3)
    assert figures["sd_asserted_at_20"] == "1" and figures["sd_released_at_5"] == "0"
    assert float(figures["sd_assert_time_ns"]) == pytest.approx(4.25)
    assert "sd_release_time_ns" not in figures


def test_release_time_printed_when_released(monkeypatch, signoff_environment, capsys):
    status, figures = run_main(monkeypatch, Sample(limits=(True, True, 6.5, 11.75)), capsys)
    assert status == 0
    assert figures["sd_released_at_5"] == "1"
    assert float(figures["sd_release_time_ns"]) == pytest.approx(11.75)


@pytest.mark.parametrize("part", ["residual", "limits"])
def test_a_failed_part_fails_the_sample(monkeypatch, signoff_environment, capsys, part):
    status, figures = run_main(monkeypatch, Sample(fails=part), capsys)
    assert status == 1
    assert figures == {}


class Detector:
    """Stands in for the limit transient: sd_raw rises and falls at the given times after the data starts."""

    made = []

    def __init__(self, header, netlist, folder, code, vddl, reltol=None):
        Detector.made.append((code, reltol))
        self.times = starts_ns(limit_segments(20, 5, 200))

    def __call__(self, segments, stop):
        return Edges(self.times[0] + 7.0, self.times[1] + 9.0)


def test_limits_run_at_the_found_code_and_looser_tolerance(monkeypatch, tmp_path):
    Detector.made = []
    monkeypatch.setattr(bench.detect, "Response", Detector)
    asserted, released, assert_ns, release_ns = bench.limits_sample(tmp_path, "header", "netlist", 1.2, 41)
    assert Detector.made == [(41, bench.detect.RELTOL)]
    assert (asserted, released) == (True, True)
    assert assert_ns == pytest.approx(7.0) and release_ns == pytest.approx(9.0)


def test_limit_search_error_fails_as_offset_error(monkeypatch, tmp_path):
    class Stopped(Detector):
        def __call__(self, segments, stop):
            raise SearchError("the transient ended at 4.919 ns")

    monkeypatch.setattr(bench.detect, "Response", Stopped)
    with pytest.raises(OffsetError, match="code 12.*4.919 ns"):
        bench.limits_sample(tmp_path, "header", "netlist", 1.2, 12)

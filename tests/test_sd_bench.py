import re
from pathlib import Path

import pytest

from benches.sd import edge
from tools.sdsearch import SearchError

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_rise_found():
    assert edge(log("sd_rise.log"), "rise", 129.0, True, 0.6) == pytest.approx(56.9985)


def test_rise_and_fall_found():
    text = log("sd_fall.log")
    assert edge(text, "rise", 90.0, True, 0.6) == pytest.approx(11.1172)
    assert edge(text, "fall", 90.0, False, 0.6) == pytest.approx(62.4198)


def test_run_to_its_end_has_no_edge():
    assert edge(log("sd_no_edge.log"), "rise", 129.0, True, 0.6) is None


def test_edge_in_the_wrong_sense():
    with pytest.raises(SearchError, match="not on a fall"):
        edge(log("sd_rise.log").replace("rise", "fall"), "fall", 129.0, False, 0.6)


def test_transient_cut_short():
    with pytest.raises(SearchError, match="ended at 34.100 ns"):
        edge(log("sd_cut_short.log"), "rise", 129.0, True, 0.6)


@pytest.mark.parametrize("name", ["sd_garbled.log", "empty.dat"])
def test_garbled_or_missing(name):
    with pytest.raises(SearchError):
        edge(log(name), "rise", 129.0, True, 0.6)


def test_not_a_number():
    with pytest.raises(SearchError, match="not"):
        edge(log("sd_rise.log").replace("5.69985E-08", "nan"), "rise", 129.0, True, 0.6)


def test_transient_runs_at_the_looser_tolerance():
    from benches.sd import RELTOL, deck
    looser = deck("sd1", "header", "netlist", "source", 32, 40.0, "fall", 1.2, RELTOL)
    nominal = deck("sd1", "header", "netlist", "source", 32, 40.0, "fall", 1.2)
    assert looser.index("option reltol=0.001") < looser.index("tran ")
    assert "reltol" not in nominal



# start from the code sweep when both plain starts fail

class FakeRuns:
    """Stands in for ngspice: plain starts pass or fail, the code sweep leaves a raw file, a held run gives a log."""

    def __init__(self, plain_fails=True, raw="sd_step.raw", sweep_fails=False, held_fails=False, fine_fails=True,
                 cause="doAnalyses: TRAN:  Timestep too small; time = 4.91844e-09"):
        self.plain_fails, self.raw, self.sweep_fails, self.held_fails = plain_fails, raw, sweep_fails, held_fails
        self.fine_fails, self.cause = fine_fails, cause
        self.decks = {}

    def started(self, folder, name, deck, starts):
        from tools.offset import OffsetError
        self.decks[name] = deck(starts[0])
        if self.plain_fails:
            raise OffsetError(f"{name} failed from every start: /run/{name}.log: {self.cause}")
        return log("sd_rise.log")

    def single(self, folder, name, text):
        from tools.offset import OffsetError
        self.decks[name] = text
        if name == "sd_step":
            if self.sweep_fails:
                raise OffsetError("sd_step.log: 1 of 12 operating points failed gmin and source stepping")
            if self.raw:
                (Path(folder) / "sd_step.raw").write_text((CASES / self.raw).read_text())
            return ""
        if name.endswith("_fine") and self.fine_fails:
            raise OffsetError(f"{name}.log: timestep too small")
        if name.endswith("_held") and self.held_fails:
            raise OffsetError(f"{name}.log: timestep too small")
        return log("sd_rise.log")


def respond(monkeypatch, tmp_path, runs, calls=1, code=34):
    import benches.sd as bench
    from tools.sdsearch import Segment
    monkeypatch.setattr(bench, "run_started", runs.started)
    monkeypatch.setattr(bench, "run_ngspice", runs.single)
    response = bench.Response("header", "netlist", tmp_path, code, 1.2)
    segments = [Segment(8, 190), Segment(10, 127), Segment(12, 127), Segment(14, 127), Segment(16, 127)]
    return [response(segments, "rise") for _ in range(calls)]


def test_plain_start_holds_no_node(monkeypatch, tmp_path):
    runs = FakeRuns(plain_fails=False)
    edges = respond(monkeypatch, tmp_path, runs)
    assert edges[0].rise_ns == pytest.approx(56.9985)
    assert sorted(runs.decks) == ["sd1"]
    assert ".ic " not in runs.decks["sd1"]


def test_failed_starts_retry_held_at_the_sweep_end(monkeypatch, tmp_path):
    runs = FakeRuns()
    edges = respond(monkeypatch, tmp_path, runs, calls=2)
    assert [found.rise_ns for found in edges] == [pytest.approx(56.9985)] * 2
    # one sweep serves every run
    assert sorted(runs.decks) == ["sd1", "sd1_fine", "sd1_held", "sd2", "sd2_fine", "sd2_held", "sd_step"]
    assert "dc vcode 32 34 1" in runs.decks["sd_step"]
    held = runs.decks["sd2_held"]
    cards = held[held.index(".ic "):held.index(".control")]
    assert "v(xafe.ctlp)=1.7" in cards and "v(s2p)=2.34" in cards
    assert "v-sweep" not in cards and "v(code)" not in cards and "vvcc" not in cards


def test_sweep_steps_down_to_a_low_code():
    from benches.sd import step_deck
    assert "dc vcode 32 20 -1" in step_deck("header", "netlist", 20, 1.2)
    with pytest.raises(Exception, match="outside 0 to 63"):
        step_deck("header", "netlist", 64, 1.2)


def test_failed_sweep_fails_the_run(monkeypatch, tmp_path):
    with pytest.raises(SearchError, match="code sweep for the start.*failed gmin"):
        respond(monkeypatch, tmp_path, FakeRuns(sweep_fails=True))


def test_failed_held_run_names_every_failure(monkeypatch, tmp_path):
    with pytest.raises(SearchError, match="sd1 failed from every start.*at a 5 ps step: sd1_fine.log.*"
                                          "from the code sweep: sd1_held.log"):
        respond(monkeypatch, tmp_path, FakeRuns(held_fails=True))


def test_time_step_stop_runs_again_at_the_fine_step(monkeypatch, tmp_path, capsys):
    runs = FakeRuns(fine_fails=False)
    edges = respond(monkeypatch, tmp_path, runs)
    assert edges[0].rise_ns == pytest.approx(56.9985)
    assert sorted(runs.decks) == ["sd1", "sd1_fine"]
    assert re.search(r"(?m)^tran 20p [\d.]+n 0 5p$", runs.decks["sd1_fine"])
    assert re.search(r"(?m)^tran 20p [\d.]+n$", runs.decks["sd1"])
    assert ".ic " not in runs.decks["sd1_fine"]
    # the superseded attempt's ngspice line must not reach the bench's output
    assert "Timestep too small" not in capsys.readouterr().err


def test_failed_operating_point_skips_the_fine_step(monkeypatch, tmp_path):
    runs = FakeRuns(cause="1 of 1 operating points failed gmin and source stepping")
    respond(monkeypatch, tmp_path, runs)
    assert sorted(runs.decks) == ["sd1", "sd1_held", "sd_step"]


@pytest.mark.parametrize("raw", [None, "op_divider.sp", "offset_garbled.dat"])
def test_missing_or_garbled_sweep_fails(monkeypatch, tmp_path, raw):
    # a raw file left by an earlier run must not stand in for a missing one
    (tmp_path / "sd_step.raw").write_text((CASES / "sd_step.raw").read_text())
    with pytest.raises(SearchError):
        respond(monkeypatch, tmp_path, FakeRuns(raw=raw))


def test_final_point_of_a_sweep(tmp_path):
    from benches.sd import final_point
    path = tmp_path / "sweep.raw"
    path.write_text((CASES / "sd_step.raw").read_text())
    assert final_point(path) == {"v-sweep": 34.0, "code": 34.0, "xafe.ctlp": 1.7, "s2p": 2.34}


def test_final_point_of_a_cut_sweep(tmp_path):
    from benches.sd import final_point
    path = tmp_path / "sweep.raw"
    path.write_text((CASES / "sd_step.raw").read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(SearchError, match="3 points of 5 variables"):
        final_point(path)


def test_limit_check_is_the_offset_bench_own():
    from benches.sd import main
    with pytest.raises(SystemExit) as stopped:
        main(["--limits"])
    assert stopped.value.code == 2

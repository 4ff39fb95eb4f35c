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


def test_limit_check_alone_runs_at_the_looser_tolerance():
    from benches.sd import LIMITS_RELTOL, deck
    limits = deck("sd1", "header", "netlist", "source", 32, 40.0, "fall", 1.2, LIMITS_RELTOL)
    nominal = deck("sd1", "header", "netlist", "source", 32, 40.0, "fall", 1.2)
    assert limits.index("option reltol=0.001") < limits.index("tran ")
    assert "reltol" not in nominal

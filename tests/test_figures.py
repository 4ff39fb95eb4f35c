import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import figures  # noqa: E402
from tools.figures import FigureError  # noqa: E402

TEXT = (ROOT / "tests" / "cases" / "figures.txt").read_text()


def test_number_of_known_values():
    assert figures.number("a", "-2.5e-01") == -0.25
    assert figures.number("a", 7) == 7.0


@pytest.mark.parametrize("value", ["89,765", "nan", "inf", "-inf", "", "x", None])
def test_a_value_that_is_not_a_finite_number_fails(value):
    with pytest.raises(FigureError):
        figures.number("a", value)


def test_every_figure_in_order():
    assert figures.every_figure(TEXT) == [("eye_per_mvppd", 89.765), ("slope_per_mvppd", 0.2179),
                                          ("v(xa.c1)", -0.25), ("count", 7.0)]


def test_every_figure_keeps_a_repeated_name():
    found = figures.every_figure(TEXT + "count = 8\n")
    assert [value for name, value in found if name == "count"] == [7.0, 8.0]


@pytest.mark.parametrize("old, new", [("89.765", "89,765"), ("0.2179", "nan"), ("count = 7", "count 7"),
                                      ("count = 7", "count = 7 8"), ("count = 7", "trace 1.0 state 3")])
def test_every_figure_refuses_a_garbled_line(old, new):
    with pytest.raises(FigureError, match="line"):
        figures.every_figure(TEXT.replace(old, new))


def test_every_figure_of_nothing_is_empty():
    assert figures.every_figure("\n  \n") == []


def test_named_figures_pass_over_other_lines():
    text = "trace 1.0 state 3\n" + TEXT + "counted = 4\n"
    assert figures.named_figures(text, ["count", "eye_per_mvppd"]) == {"count": 7.0, "eye_per_mvppd": 89.765}
    assert list(figures.named_figures(text, ["slope_per_mvppd", "count"])) == ["slope_per_mvppd", "count"]


@pytest.mark.parametrize("new", ["", "count = 7\ncount = 8", "count = inf", "count = x", "  count = 7 mV"])
def test_named_figures_refuse_a_missing_repeated_or_garbled_figure(new):
    with pytest.raises(FigureError, match="count"):
        figures.named_figures(TEXT.replace("count = 7", new), ["eye_per_mvppd", "count"])


def test_named_figures_of_nothing_fail():
    with pytest.raises(FigureError, match="eye_per_mvppd"):
        figures.named_figures("", ["eye_per_mvppd", "count"])

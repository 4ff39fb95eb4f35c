import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import integrator  # noqa: E402
from benches.integrator import IntegratorError, Trial  # noqa: E402
from tools import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"


def linear(root_mv, slope=0.04):
    """A stand-in for one held transient whose drive rises through zero at root_mv."""
    calls = []

    def measure(integrator_mv):
        calls.append(integrator_mv)
        return Trial(integrator_mv, slope * (integrator_mv - root_mv))

    return measure, calls


# known-answer tables

# the tables hold a lead-in at the dark level, then two PRBS7 periods whose averages differ by 0.02 mV
def test_positive_drive_table():
    trial = integrator.read_drive(CASES / "integrator_drive_positive.dat", lambda mv: 1.5, 70.0, warm_up=1)
    assert trial.drive_mv == pytest.approx(0.5, abs=1e-4)
    assert trial.integrator_mv == pytest.approx(69.599, abs=1e-4)


def test_negative_drive_table():
    trial = integrator.read_drive(CASES / "integrator_drive_negative.dat", lambda mv: 1.5, 50.0, warm_up=1)
    assert trial.drive_mv == pytest.approx(-0.5, abs=1e-4)
    assert trial.integrator_mv == pytest.approx(50.401, abs=1e-4)


def test_unsettled_average_fails():
    with pytest.raises(IntegratorError, match="still moves by \\+0.99"):
        integrator.read_drive(CASES / "integrator_unsettled.dat", lambda mv: 1.5, 70.0, warm_up=1)


def test_start_away_from_the_trial_fails():
    with pytest.raises(IntegratorError, match="starts at"):
        integrator.read_drive(CASES / "integrator_drive_positive.dat", lambda mv: 1.5, 71.0, warm_up=1)


def test_bench_periods_beyond_the_table_fail():
    with pytest.raises(IntegratorError, match="periods asked"):
        integrator.read_drive(CASES / "integrator_drive_positive.dat", lambda mv: 1.5, 70.0)


def test_no_period_before_fails():
    with pytest.raises(IntegratorError, match="period before"):
        integrator.read_drive(CASES / "integrator_drive_positive.dat", lambda mv: 1.5, 70.0, warm_up=0)


@pytest.mark.parametrize("name", ["integrator_garbled.dat", "integrator_short_row.dat", "integrator_short.dat",
                                  "integrator_missing.dat"])
def test_bad_table_fails(name):
    with pytest.raises(IntegratorError):
        integrator.read_drive(CASES / name, lambda mv: 1.5, warm_up=1)


# bracket and interpolation

def test_interpolation_in_both_orders():
    low, high = Trial(60.0, -1.0), Trial(70.0, 3.0)
    assert integrator.interpolate(integrator.bracket([high, low])) == pytest.approx(62.5)
    assert integrator.interpolate(integrator.bracket([low, high])) == pytest.approx(62.5)


def test_falling_drive_interpolates_too():
    assert integrator.interpolate((Trial(-80.0, 2.0), Trial(-60.0, -6.0))) == pytest.approx(-75.0)


def test_two_sign_changes_fail():
    with pytest.raises(IntegratorError, match="2 times"):
        integrator.bracket([Trial(0.0, -1.0), Trial(10.0, 1.0), Trial(20.0, -1.0)])


def test_repeated_trial_fails():
    with pytest.raises(IntegratorError, match="same"):
        integrator.bracket([Trial(10.0, -1.0), Trial(10.0, 1.0)])


def test_search_steps_down_from_a_positive_drive():
    measure, calls = linear(62.5)
    found, tried = integrator.search(measure, 70.0)
    assert found == pytest.approx(62.5, abs=1e-9)
    assert calls == [70.0, 60.0]


def test_search_steps_up_from_a_negative_drive():
    measure, calls = linear(-38.0)
    found, _ = integrator.search(measure, -75.0)
    assert found == pytest.approx(-38.0, abs=1e-9)
    assert calls == [-75.0, -65.0, -55.0, -45.0, -35.0]


def test_search_refines_a_bent_drive():
    def measure(integrator_mv):
        return Trial(integrator_mv, (integrator_mv - 40.0) + 0.02 * (integrator_mv - 40.0) ** 2)

    found, tried = integrator.search(measure, 45.0, narrow_mv=1.0)
    assert found == pytest.approx(40.0, abs=0.05)
    assert 2 < len(tried) <= 2 + integrator.REFINE


def test_unbracketed_search_fails_after_its_steps():
    measure, calls = linear(500.0)
    with pytest.raises(IntegratorError, match="keeps its sign"):
        integrator.search(measure, 70.0)
    assert len(calls) == 1 + integrator.WIDEN


def test_unsettled_search_fails():
    calls = []

    def measure(integrator_mv):
        # the zero moves 3 mV with every trial
        calls.append(integrator_mv)
        return Trial(integrator_mv, 0.04 * (integrator_mv - 60.0 - 3.0 * len(calls)))

    with pytest.raises(IntegratorError, match="still moves"):
        integrator.search(measure, 70.0, narrow_mv=1.0)
    assert len(calls) == 2 + integrator.REFINE


# the integrator and the low-pass held by .ic

def test_held_cards():
    dark = {"xafe.ctlp": 1.6, "xafe.ctln": 1.6005, "xafe.xofs.fp": 1.9, "xafe.xofs.fn": 1.8998}
    cards = integrator.held_cards(dark, 70.0)
    assert cards.startswith(".ic ")
    assert "v(xafe.ctlp)=1.6705" in cards and "v(xafe.ctln)=1.6005" in cards
    assert "v(xafe.xofs.fp)=1.9" in cards and "v(xafe.xofs.fn)=1.8998" in cards


# failed runs

def test_failed_operating_point_fails(tmp_path, monkeypatch):
    log = (CASES / "offset_failed_op.log").read_text()

    def run(folder, name, text, marker=None):
        spicerun.check_log(log, name)

    monkeypatch.setattr(spicerun, "run", run)
    with pytest.raises(IntegratorError, match="every start"):
        integrator.equilibrium(tmp_path, "header.spice", "cells.spice", 1.2, 32, 25.0, 70.0, report=lambda line: None)


def test_op_without_the_integrator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", lambda folder, name, text, marker=None: "")
    monkeypatch.setattr(spicerun, "read_op", lambda path: {"xafe.ctlp": 1.6})
    with pytest.raises(IntegratorError, match="no xafe.ctln"):
        integrator.equilibrium(tmp_path, "header.spice", "cells.spice", 1.2, 32, 25.0, 70.0, report=lambda line: None)


DARK = {"xafe.ctlp": 1.6, "xafe.ctln": 1.6, "xafe.xofs.fp": 1.9, "xafe.xofs.fn": 1.9, "xafe.e4p": 1.5, "xafe.e4n": 1.5}


def test_missing_null_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", lambda folder, name, text, marker=None: "")
    monkeypatch.setattr(spicerun, "read_op", lambda path: DARK)
    with pytest.raises(IntegratorError, match="cannot read .*integrator_null.dat"):
        integrator.equilibrium(tmp_path, "header.spice", "cells.spice", 1.2, 32, 25.0, 70.0, report=lambda line: None)


def null_table_only(folder, name, text, marker=None):
    """A run that writes the null sweep's table and no transient's."""
    if name == "integrator_op":
        shutil.copy(CASES / "integrator_null.dat", Path(folder) / "integrator_null.dat")
    return ""


def test_missing_transient_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", null_table_only)
    monkeypatch.setattr(spicerun, "read_op", lambda path: DARK)
    with pytest.raises(IntegratorError, match="cannot read .*integrator0.dat"):
        integrator.equilibrium(tmp_path, "header.spice", "cells.spice", 1.2, 32, 25.0, 70.0, report=lambda line: None)


# error against the transistors' state

def test_error_pct_of_the_transistors_state():
    assert integrator.error_pct(77.0, 70.0) == pytest.approx(10.0)
    assert integrator.error_pct(63.0, 70.0) == pytest.approx(10.0)
    assert integrator.error_pct(70.0, 77.0) == pytest.approx(100 * 7 / 77)
    assert integrator.error_pct(-66.0, -60.0) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistor", [(5.0, 0.0), (float("nan"), 70.0), (70.0, float("inf"))])
def test_error_pct_undefined_fails(model, transistor):
    with pytest.raises(IntegratorError):
        integrator.error_pct(model, transistor)


# null against the integrator

def test_null_line_interpolates_the_sweep():
    null = integrator.null_line(CASES / "integrator_null.dat")
    assert null(0.0) == pytest.approx(-0.1)
    assert null(-69.853) == pytest.approx(-0.1 + 0.139706)
    assert null(100.0) == pytest.approx(-0.3)


def test_drive_against_the_null_at_its_own_integrator():
    null = integrator.null_line(CASES / "integrator_null.dat")
    trial = integrator.read_drive(CASES / "integrator_drive_positive.dat", null, 70.0, warm_up=1)
    assert trial.drive_mv == pytest.approx(2.0 + 0.1 + 0.002 * 69.599, abs=1e-4)


def test_trial_outside_the_null_sweep_fails():
    null = integrator.null_line(CASES / "integrator_null.dat")
    with pytest.raises(IntegratorError, match="outside"):
        null(231.0)


@pytest.mark.parametrize("name", ["integrator_null_folded.dat", "integrator_garbled.dat", "integrator_missing.dat",
                                  "one_row.dat"])
def test_bad_null_sweep_fails(name):
    with pytest.raises(IntegratorError):
        integrator.null_line(CASES / name)


# balanced data

def test_balanced_bits_hold_prbs7_and_its_complement():
    bits = integrator.balanced_bits(300)
    assert sum(bits[:254]) == 127
    assert bits[127:254] == [1 - bit for bit in bits[:127]]
    assert bits[254:300] == bits[:46]
    assert integrator.pattern_edges(bits[:254]) == 126


def test_pattern_edges_count_the_wrap():
    assert integrator.pattern_edges([1, 1, 0, 0]) == 2
    assert integrator.pattern_edges([1, 0, 0]) == 2
    assert integrator.pattern_edges([1, 1]) == 0


def balanced_table(path, level_mv, drift_mv_per_ns=0.0, control_mv=-1.0):
    """ef4 at level_mv with a whole-period ripple, from t=0 past the fourth 25.4 ns period."""
    period_ns = 25.4
    lines = []
    for step in range(0, 10400):
        time_ns = step * 0.01
        ripple = 0.2 * numpy.sin(2 * numpy.pi * time_ns / period_ns)
        e4 = (level_mv + ripple + drift_mv_per_ns * time_ns) * 1e-3
        lines.append(f"{time_ns * 1e-9:.9e} {e4:.9e} {control_mv * 1e-3:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def balanced_run(tmp_path, monkeypatch, level_mv, drift_mv_per_ns=0.0):
    dark = {**DARK, "xafe.ctln": 1.601}

    def run(folder, name, text, marker=None):
        if name == "integrator_op":
            shutil.copy(CASES / "integrator_null.dat", Path(folder) / "integrator_null.dat")
        elif name == "balanced":
            assert "v(xafe.ctlp)=1.6 " in text + " " and "tran 1p 102.6500n" in text
            balanced_table(Path(folder) / "balanced.dat", level_mv, drift_mv_per_ns)
        return ""

    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(spicerun, "read_op", lambda path: dark)
    return integrator.balanced_average(tmp_path, "header.spice", "cells.spice", 1.2, 32, 25.0, report=lambda line: None)


@pytest.mark.parametrize("level_mv", [0.486, -0.308])
def test_balanced_average_known_answer(tmp_path, monkeypatch, level_mv):
    average_mv, edges = balanced_run(tmp_path, monkeypatch, level_mv)
    assert average_mv == pytest.approx(level_mv, abs=2e-4)
    assert edges == 126


def test_unsettled_balanced_average_fails(tmp_path, monkeypatch):
    with pytest.raises(IntegratorError, match="still moves"):
        balanced_run(tmp_path, monkeypatch, 0.4, drift_mv_per_ns=0.01)


def test_missing_balanced_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", null_table_only)
    monkeypatch.setattr(spicerun, "read_op", lambda path: DARK)
    with pytest.raises(IntegratorError, match="cannot read .*balanced.dat"):
        integrator.balanced_average(tmp_path, "header.spice", "cells.spice", 1.2, 32, 25.0, report=lambda line: None)

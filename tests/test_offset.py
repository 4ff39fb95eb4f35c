import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import offset  # noqa: E402
from tools.offset import OffsetError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# logs
def test_clean_log_passes():
    offset.check_log((CASES / "offset_clean.log").read_text())


def test_failed_operating_point_fails():
    with pytest.raises(OffsetError, match="aborted"):
        offset.check_log((CASES / "offset_failed_op.log").read_text())


def test_operating_point_after_a_self_heating_overflow_fails():
    text = (CASES / "offset_nan_op.log").read_text()
    with pytest.raises(OffsetError, match="timestep too small"):
        offset.check_log(text)
    quiet = "\n".join(line for line in text.splitlines() if "imestep too small" not in line and "simulated" not in line)
    with pytest.raises(OffsetError, match="1 of 2"):
        offset.check_log(quiet)


def test_operating_point_rescued_by_true_gmin_passes():
    offset.check_log((CASES / "offset_recovered_op.log").read_text())


def test_unrescued_operating_point_fails():
    text = (CASES / "offset_recovered_op.log").read_text().replace("True gmin stepping completed", "True gmin stepping failed")
    with pytest.raises(OffsetError, match="1 of 2"):
        offset.check_log(text)


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "dc simulation(s) aborted",
    "Error: no such vector o4",
    "meas dc icross failed!",
])
def test_each_failure_fails(line):
    with pytest.raises(OffsetError):
        offset.check_log(f"Note: Starting dynamic gmin stepping\n{line}\nNo. of Data Rows : 13\n")


def test_figures_reads_names_and_rejects_nan():
    assert offset.figures("a = 1.5\nb = -2e-3\nnote = text\na = 3\n") == {"a": [1.5, 3.0], "b": [-2e-3]}
    with pytest.raises(OffsetError):
        offset.figures("a = nan\n")


# columns
def test_columns_known_file():
    added, output = offset.read_columns(CASES / "offset_null.dat", 2)
    assert added == [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert output[0] == -0.2 and output[-1] == 0.12


@pytest.mark.parametrize("name", ["offset_garbled.dat", "offset_short_row.dat", "offset_nan.dat", "empty.dat"])
def test_columns_bad_file_fails(name):
    with pytest.raises(OffsetError):
        offset.read_columns(CASES / name, 2)


def test_columns_missing_file_fails():
    with pytest.raises(OSError):
        offset.read_columns(CASES / "offset_absent.dat", 2)


# crossing
def test_crossing_of_known_line():
    added, output = offset.read_columns(CASES / "offset_null.dat", 2)
    assert offset.crossing(added, output) == pytest.approx(0.5e-3)


def test_crossing_falling_and_at_a_level():
    x = [0.0, 1.0, 2.0, 3.0]
    assert offset.crossing(x, [3.0, 1.0, -1.0, -3.0]) == pytest.approx(1.5)
    assert offset.crossing(x, [0.0, 2.0, 4.0, 6.0], level=5.0) == pytest.approx(2.5)


def test_crossing_none_or_twice_fails():
    with pytest.raises(OffsetError, match="0 times"):
        offset.crossing([0, 1, 2], [1, 2, 3])
    with pytest.raises(OffsetError, match="2 times"):
        offset.crossing([0, 1, 2, 3], [-1, 1, -1, -2])


def test_crossing_unsorted_sweep_fails():
    with pytest.raises(OffsetError):
        offset.crossing([0, 2, 1], [-1, 1, 2])


# averages over whole periods
def test_average_of_sine_on_a_level():
    period = 12.7e-9
    time = [index * 0.05e-9 for index in range(800)]
    values = [0.004 + 0.3 * math.sin(2 * math.pi * (instant - 1e-9) / period) for instant in time]
    mean, count = offset.period_average(time, values, 1.5e-9, period)
    assert count == 3
    assert mean == pytest.approx(0.004, abs=2e-5)


def test_average_of_unequal_halves():
    period = 10.0
    time = [0.0, 2.0, 2.0001, 8.0, 8.0001, 12.0, 12.0001, 20.0]
    values = [1.0, 1.0, -1.0, -1.0, 1.0, 1.0, -1.0, -1.0]
    mean, count = offset.period_average(time, values, 0.0, period, count=1)
    assert count == 1
    assert mean == pytest.approx((2 * 1 - 6 * 1 + 2 * 1) / 10, abs=1e-4)


def test_average_without_a_whole_period_fails():
    with pytest.raises(OffsetError):
        offset.period_average([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 2.0)
    with pytest.raises(OffsetError):
        offset.period_average([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0], 0.0, 1.0, count=4)


# residual of a known chain
def chain(offset_v, sensitivity=8.0, imbalance=5.6e-3, gain=180.0, swing=0.3):
    """A held chain with input offset offset_v: its DC output and its with-data average against the added offset."""
    sweep = [index * 0.25e-3 - 0.03 for index in range(241)]
    output = [swing * math.tanh(gain * (x + offset_v) / swing) for x in sweep]
    data = [index * 0.5e-3 - 0.03 for index in range(121)]
    average = [sensitivity * (x + offset_v) + imbalance for x in data]
    return sweep, output, data, average


@pytest.mark.parametrize("chain_offset", [3.1e-3, -3.1e-3])
def test_residual_for_either_sign_of_chain_offset(chain_offset):
    sweep, output, data, average = chain(chain_offset)
    target = -1.6e-3
    x_star, x0, residual = offset.residual(data, average, target, sweep, output)
    assert x0 == pytest.approx(-chain_offset, abs=1e-6)
    assert x_star == pytest.approx((target - 5.6e-3) / 8 - chain_offset, abs=1e-6)
    assert residual == pytest.approx((target - 5.6e-3) / 8, abs=1e-6)


def test_residual_follows_the_target_sign():
    sweep, output, data, average = chain(1.0e-3, imbalance=0.0)
    _, _, above = offset.residual(data, average, 4e-3, sweep, output)
    _, _, below = offset.residual(data, average, -4e-3, sweep, output)
    assert above == pytest.approx(0.5e-3, abs=1e-6)
    assert below == pytest.approx(-0.5e-3, abs=1e-6)


# fit and steps
def test_linear_fit_known_line():
    slope, intercept = offset.linear_fit([-2e-5, 0.0, 3e-5], [-2.1e-3, -0.1e-3, 2.9e-3])
    assert slope == pytest.approx(100.0)
    assert intercept == pytest.approx(-0.1e-3)
    with pytest.raises(OffsetError):
        offset.linear_fit([1.0, 1.0], [0.0, 1.0])


def test_next_offset_steps_toward_the_target():
    rising = [(-1.0, -8.0), (0.5, 4.0)]
    assert offset.next_offset(rising, 0.0) is None
    assert offset.next_offset(rising, 6.0) == pytest.approx(2.0)
    assert offset.next_offset(rising, -9.0) == pytest.approx(-2.5)
    falling = [(0.5, -4.0), (-1.0, 8.0)]
    assert offset.next_offset(falling, 9.0) == pytest.approx(-2.5)
    assert offset.next_offset(falling, -6.0) == pytest.approx(2.0)


# spread
def test_spread_picks_greatest_magnitude_in_both_orders():
    assert offset.spread([1.0, -3.0, 2.0])[2] == -3.0
    assert offset.spread([2.0, 3.0, -1.0])[2] == 3.0
    mean, sigma, _ = offset.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(1.2909944)


def test_spread_needs_two_finite_samples():
    with pytest.raises(OffsetError):
        offset.spread([1.0])
    with pytest.raises(OffsetError):
        offset.spread([1.0, float("nan")])

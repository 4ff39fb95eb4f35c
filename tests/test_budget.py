import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from model import budget  # noqa: E402
from model.budget import BudgetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "budget"


def test_q_at_known_points():
    assert float(budget.q(7.034)) == pytest.approx(1e-12, rel=0.01)
    assert float(budget.q(0.0)) == pytest.approx(0.5)
    assert float(budget.q(1.0)) == pytest.approx(0.158655, rel=1e-5)
    assert float(budget.q(-1.0)) == pytest.approx(1 - 0.158655, rel=1e-5)
    assert budget.q_inverse(1e-12) == pytest.approx(7.034, abs=0.001)


def test_q_inverse_rejects_a_probability_outside_its_range():
    for probability in (0.0, 0.5, 1.2, -1e-12):
        with pytest.raises(BudgetError):
            budget.q_inverse(probability)


def test_sensitivity_of_noise_alone_is_twice_q_sigma():
    assert budget.sensitivity(1.0, 0.1, 0.0, 0.0) == pytest.approx(2 * 7.0345 * 0.1, rel=1e-3)
    assert budget.sensitivity(1.0, 0.2, 0.0, 0.0) == pytest.approx(2.8138, rel=1e-3)
    assert budget.sensitivity(0.5, 0.1, 0.0, 0.0) == pytest.approx(2.8138, rel=1e-3)


def test_offset_adds_twice_itself_over_the_eye_ratio_in_either_sign():
    for offset in (0.05, -0.05):
        assert budget.sensitivity(0.5, 0.1, 0.0, 0.0, offset) == pytest.approx(2 * (7.0345 * 0.1 + 0.05) / 0.5, rel=1e-3)


def test_jitter_solution_meets_the_target_and_costs_amplitude():
    plain = budget.sensitivity(0.6, 0.2, 0.0, 0.3)
    amplitude = budget.sensitivity(0.6, 0.2, 0.02, 1.0, 0.03)
    assert amplitude > plain
    assert float(budget.ber(amplitude, 0.6, 0.2, 0.02, 1.0, 0.03)) == pytest.approx(1e-12, rel=0.01)
    assert float(budget.ber(2 * amplitude, 0.6, 0.2, 0.02, 1.0, 0.03)) < 1e-20


def test_jitter_floor_fails():
    # eye ratio / 2 over slope * jitter is 5, below 7.03 at any amplitude
    with pytest.raises(BudgetError, match="jitter"):
        budget.sensitivity(1.0, 0.1, 0.1, 1.0)


def test_sensitivity_rejects_a_closed_eye_or_no_noise():
    for arguments in ((0.0, 0.1, 0.0, 0.0), (1.0, 0.0, 0.0, 0.0), (1.0, 0.1, -0.1, 0.3)):
        with pytest.raises(BudgetError):
            budget.sensitivity(*arguments)


def test_white_noise_through_a_pole():
    frequency = np.linspace(1.0, 1e10, 10001)
    assert budget.integrated_noise(frequency, np.full_like(frequency, 1e-9)) == pytest.approx(1e-4, rel=1e-4)
    # one pole of tau passes S^2 / (4 tau)
    frequency = np.geomspace(1e3, 1e15, 20001)
    tau = 10e-12
    assert budget.integrated_noise(frequency, np.full_like(frequency, 1e-9), tau) == pytest.approx(
        math.sqrt(1e-18 / (4 * tau)), rel=0.01)


def test_integrated_noise_rejects_a_bad_spectrum():
    good = np.array([1e5, 1e6, 1e7])
    for frequency, density in ((good, np.array([1e-9, 1e-9])), (good[::-1], np.full(3, 1e-9)),
                               (good, np.array([1e-9, np.nan, 1e-9])), (good, np.array([1e-9, -1e-9, 1e-9])),
                               (good[:1], np.full(1, 1e-9))):
        with pytest.raises(BudgetError):
            budget.integrated_noise(frequency, density)


def flat_spectrum(gain=100.0, input_density=2e-9, top_hz=1e10):
    frequency = np.linspace(1e5, top_hz, 20001)
    return frequency, np.full_like(frequency, gain * input_density), np.full_like(frequency, input_density)


INPUTS = {"eye_per_mvppd": 100.0, "slope_per_mvppd": 0.0, "sampler_offset_mv": 0.0, "sampler_aperture_ps": 0.0}


def test_known_budget():
    figures = budget.evaluate(*flat_spectrum(), INPUTS, 0.3)
    assert figures["budget_gain_db"] == pytest.approx(40.0)
    assert figures["input_noise_uvrms"] == pytest.approx(200.0, rel=1e-3)
    assert figures["output_noise_mvrms"] == pytest.approx(20.0, rel=1e-3)
    assert figures["linear_eye_ratio"] == pytest.approx(1.0)
    assert figures["clock_jitter_ps"] == 0.3
    assert figures["sensitivity_mvppd"] == pytest.approx(2 * 7.0345 * 0.2, rel=1e-3)


def test_budget_follows_the_gain_and_the_eye():
    # the same noise and eye at the sampler with twice the gain halve the input noise and the eye ratio, and
    # leave the sensitivity, which is decided at the sampler
    doubled = budget.evaluate(*flat_spectrum(gain=200.0, input_density=1e-9), INPUTS, 0.3)
    assert doubled["input_noise_uvrms"] == pytest.approx(100.0, rel=1e-3)
    assert doubled["linear_eye_ratio"] == pytest.approx(0.5)
    assert doubled["sensitivity_mvppd"] == pytest.approx(2 * 7.0345 * 0.2, rel=1e-3)
    quieter = budget.evaluate(*flat_spectrum(input_density=1e-9), INPUTS, 0.3)
    assert quieter["sensitivity_mvppd"] == pytest.approx(7.0345 * 0.2, rel=1e-3)
    half_eye = budget.evaluate(*flat_spectrum(), {**INPUTS, "eye_per_mvppd": 50.0}, 0.3)
    assert half_eye["sensitivity_mvppd"] == pytest.approx(4 * 7.0345 * 0.2, rel=1e-3)


def test_budget_needs_the_midband_and_an_open_eye():
    with pytest.raises(BudgetError):
        budget.evaluate(*flat_spectrum(top_hz=5e7), INPUTS)
    with pytest.raises(BudgetError):
        budget.evaluate(*flat_spectrum(), {**INPUTS, "eye_per_mvppd": -3.0})


def test_read_spectrum_and_inputs_of_the_cases():
    frequency, output, inputs = budget.read_spectrum(CASES / "noise.dat")
    assert len(frequency) == 5 and frequency[0] == 1e5
    assert output[2] / inputs[2] == pytest.approx(146.0, rel=1e-3)
    figures = budget.read_figures(CASES / "inputs.figures", budget.INPUT_NAMES)
    assert figures["eye_per_mvppd"] == 89.765


@pytest.mark.parametrize("name", ["noise_garbled.dat", "noise_header.dat", "noise_empty.dat", "absent.dat"])
def test_a_bad_spectrum_fails(name):
    with pytest.raises(BudgetError):
        budget.read_spectrum(CASES / name)


@pytest.mark.parametrize("name", ["inputs_missing.figures", "inputs_garbled.figures", "inputs_twice.figures",
                                  "inputs_nan.figures", "absent.figures"])
def test_bad_inputs_fail(name):
    with pytest.raises(BudgetError):
        budget.read_figures(CASES / name, budget.INPUT_NAMES)


def test_command_prints_the_figures_or_fails(capsys):
    assert budget.main(["--spectrum", str(CASES / "noise.dat"), "--inputs", str(CASES / "inputs.figures")]) == 0
    printed = capsys.readouterr().out
    assert "sensitivity_mvppd = " in printed and "input_noise_uvrms = " in printed
    assert budget.main(["--spectrum", str(CASES / "noise_garbled.dat"), "--inputs", str(CASES / "inputs.figures")]) == 1
    assert budget.main(["--spectrum", str(CASES / "noise.dat"), "--inputs", str(CASES / "inputs_missing.figures")]) == 1


def test_steepest_slope_of_a_sine():
    # 100 mV at 5 GHz crosses zero at 0 and 100 ps with 2 pi 100 mV / 200 ps, and peaks at 50 and 150 ps
    time = np.arange(0.0, 40e-9, 1e-12)
    voltage = 0.1 * np.sin(2 * np.pi * time / 200e-12)
    assert noise.steepest_slope(time, voltage, 0.0, 4.0) == pytest.approx(2 * np.pi * 100 / 200, rel=1e-3)
    assert noise.steepest_slope(time, voltage, 50.0, 4.0) < 1e-2


def test_steepest_slope_needs_instants():
    time = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.steepest_slope(time, np.zeros_like(time), 0.0, 4.0)


def test_check_figures_in_the_order_of_the_names():
    values = {"slope_per_mvppd": "0.2179", "eye_per_mvppd": 89.765, "sampler_offset_mv": 0, "sampler_aperture_ps": 23.0,
              "spare": "x"}
    checked = budget.check_figures(values, budget.INPUT_NAMES)
    assert list(checked) == budget.INPUT_NAMES
    assert checked["eye_per_mvppd"] == 89.765 and checked["slope_per_mvppd"] == 0.2179
    assert isinstance(checked["sampler_offset_mv"], float)


@pytest.mark.parametrize("name, value", [("slope_per_mvppd", math.nan), ("eye_per_mvppd", math.inf),
                                         ("sampler_offset_mv", "89,765"), ("sampler_aperture_ps", None)])
def test_check_figures_refuses_a_value_that_is_not_finite(name, value):
    values = {"eye_per_mvppd": 89.765, "slope_per_mvppd": 0.2179, "sampler_offset_mv": 0.0, "sampler_aperture_ps": 23.0}
    with pytest.raises(BudgetError, match=name):
        budget.check_figures({**values, name: value}, budget.INPUT_NAMES)
    del values[name]
    with pytest.raises(BudgetError, match=name):
        budget.check_figures(values, budget.INPUT_NAMES)


def budget_side_without_decks(monkeypatch, slope):
    monkeypatch.setattr(noise, "noise_spectrum", lambda *args: CASES / "noise.dat")
    monkeypatch.setattr(noise.characterise, "read_params",
                        lambda params: ({"sampler_offset_mv": 0.0, "sampler_aperture_ps": 23.0}, None))
    monkeypatch.setattr(noise, "linear_eye", lambda *args: {"eye_per_mvppd": 89.765, "slope_per_mvppd": slope})


def test_budget_side_writes_its_inputs_and_the_figures(monkeypatch, tmp_path, capsys):
    budget_side_without_decks(monkeypatch, 0.2179)
    assert noise.budget_side(tmp_path, "header", "netlist", "params", 5) == 0
    expected = budget.read_figures(CASES / "inputs.figures", budget.INPUT_NAMES)
    assert budget.read_figures(tmp_path / noise.INPUTS, budget.INPUT_NAMES) == expected
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == noise.PRINTED
    figures = budget.evaluate(*budget.read_spectrum(CASES / "noise.dat"), expected)
    assert f"sensitivity_mvppd = {figures['sensitivity_mvppd']:.6g}" in printed
    assert (tmp_path / noise.FIGURES).read_text().startswith("trim_code = 5\n")


def test_budget_side_refuses_inputs_that_are_not_finite_before_writing_them(monkeypatch, tmp_path):
    budget_side_without_decks(monkeypatch, math.nan)
    with pytest.raises(SystemExit, match="slope_per_mvppd"):
        noise.budget_side(tmp_path, "header", "netlist", "params", 5)
    assert not (tmp_path / noise.INPUTS).exists()
    assert not (tmp_path / noise.FIGURES).exists()

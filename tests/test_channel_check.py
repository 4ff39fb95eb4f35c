import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import channel_check as cc  # noqa: E402

TAU = 20e-12
WIDTH = 100e-12
EDGE = 25e-12 / 0.6
START = 100e-12
DT = 0.5e-12


def one_pole(freq):
    return 1 / (1 + 2j * np.pi * freq * TAU)


def ramp_response(time):
    t = np.clip(time, 0, None)
    return t - TAU * (1 - np.exp(-t / TAU))


def rc_pulse(time):
    rise = START
    fall = START + WIDTH
    return (
        ramp_response(time - rise)
        - ramp_response(time - rise - EDGE)
        - ramp_response(time - fall)
        + ramp_response(time - fall - EDGE)
    ) / EDGE


@pytest.fixture
def grid():
    return np.arange(0, 200e9 + 1, 100e6)


# pulse against closed form

def test_rc_pulse_matches_closed_form(grid):
    time, volt = cc.pulse_from_s21(grid, 2 * one_pole(grid), WIDTH, EDGE, START, DT)
    shown = time <= 2e-9
    exact = rc_pulse(time[shown])
    assert np.max(exact) == pytest.approx(np.max(volt[shown]), rel=2e-3)
    assert cc.pulse_error_pct(time[shown], volt[shown], time[shown], exact) < 0.3


def test_error_catches_factor_of_two(grid):
    time, volt = cc.pulse_from_s21(grid, 4 * one_pole(grid), WIDTH, EDGE, START, DT)
    shown = time <= 2e-9
    error = cc.pulse_error_pct(time[shown], rc_pulse(time[shown]), time[shown], volt[shown])
    assert error > 40


def test_error_catches_swapped_phase(grid):
    time, volt = cc.pulse_from_s21(grid, 2 * np.conj(one_pole(grid)), WIDTH, EDGE, START, DT)
    shown = time <= 2e-9
    error = cc.pulse_error_pct(time[shown], rc_pulse(time[shown]), time[shown], volt[shown])
    assert error > 40


def test_error_catches_inverted_pulse(grid):
    time, volt = cc.pulse_from_s21(grid, -2 * one_pole(grid), WIDTH, EDGE, START, DT)
    shown = time <= 2e-9
    error = cc.pulse_error_pct(time[shown], rc_pulse(time[shown]), time[shown], volt[shown])
    assert error > 150


def test_trapezoid_area_and_centre():
    freq = np.array([0.0, 1e9])
    spectrum = cc.trapezoid_spectrum(freq, WIDTH, EDGE, START)
    assert spectrum[0] == pytest.approx(WIDTH)
    centre = START + EDGE / 2 + WIDTH / 2
    assert np.angle(spectrum[1]) == pytest.approx(np.angle(np.exp(-2j * np.pi * 1e9 * centre)))


# frequency-domain figures

def test_loss_at_pole_is_three_db():
    freq = np.arange(0, 20e9 + 1, 100e6)
    pole = 1 / (1 + 1j * freq / 5e9)
    assert cc.loss_db(freq, pole, 5e9) == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert cc.loss_db(freq, 0.5 * np.ones_like(freq), 5e9) == pytest.approx(6.0206, abs=1e-3)


def test_loss_needs_the_grid_point():
    freq = np.arange(0, 20e9 + 1, 300e6)
    with pytest.raises(cc.CheckError):
        cc.loss_db(freq, np.ones_like(freq), 5e9)


def test_group_delay_of_pure_delay(grid):
    s21 = np.exp(-2j * np.pi * grid * 80e-12)
    assert cc.group_delay(grid, s21, 100e6, 5e9) == pytest.approx(80e-12, rel=1e-6)


def test_port_sparams_of_series_resistor():
    # 50 ohm in series between matched ports
    s11, s21 = cc.port_sparams(2 / 3, 1 / 3)
    assert s11 == pytest.approx(1 / 3)
    assert s21 == pytest.approx(2 / 3)
    s11, s21 = cc.port_sparams(0.5, 0.5)
    assert s11 == pytest.approx(0)
    assert s21 == pytest.approx(1)


def test_network_keeps_terms(grid):
    s21 = one_pole(grid)
    network = cc.build_network(grid, 0.1 * s21, s21, s21, 0.1 * s21)
    assert np.allclose(network.s[:, 1, 0], s21)
    assert np.allclose(network.s_db[:, 1, 0], 20 * np.log10(abs(s21)))


# bad input

def test_grid_must_start_at_dc_and_be_uniform(grid):
    with pytest.raises(cc.CheckError):
        cc.pulse_from_s21(grid[1:], one_pole(grid[1:]), WIDTH, EDGE, START, DT)
    bent = grid.copy()
    bent[5] += 1e6
    with pytest.raises(cc.CheckError):
        cc.pulse_from_s21(bent, one_pole(bent), WIDTH, EDGE, START, DT)


def test_missing_file(tmp_path):
    with pytest.raises(cc.CheckError):
        cc.read_columns(tmp_path / "absent.txt", 3)


@pytest.mark.parametrize(
    "text",
    ["", "1.0 2.0 3.0\n4.0 five 6.0\n", "1.0 2.0\n3.0 4.0\n", "1.0 nan 3.0\n", "1.0 2.0 3.0\n4.0 5.0\n"],
)
def test_garbled_file(tmp_path, text):
    path = tmp_path / "result.txt"
    path.write_text(text)
    with pytest.raises(cc.CheckError):
        cc.read_columns(path, 3)


def test_good_file(tmp_path):
    path = tmp_path / "result.txt"
    path.write_text(" 1.0e9 0.5 -0.25\n 2.0e9 0.4 -0.30\n")
    data = cc.read_columns(path, 3)
    assert data.shape == (2, 3)


# command line

def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


def test_no_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cc.main([]) != 0


def test_ngspice_failure_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    folder = fake_ngspice(tmp_path, "exit 1")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert cc.main([str(header), "--plot", str(tmp_path / "loss.png")]) != 0
    assert not (tmp_path / "loss.png").exists()


def test_ngspice_without_results_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    folder = fake_ngspice(tmp_path, "exit 0")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert cc.main(["--plot", str(tmp_path / "loss.png")]) != 0


# ladder generator

import channel_ladder as ladder  # noqa: E402


def bare(**values):
    empty = np.array([])
    fields = dict(r0=0.0, l0=0.0, skin_r=empty, skin_l=empty, c0=0.0, dielectric_r=empty, dielectric_c=empty)
    fields.update(values)
    return ladder.Ladder(**fields)


def test_committed_channel_is_the_generator_output():
    assert ladder.OUTPUT.read_text() == ladder.deck_text(ladder.design())


def test_generated_ladder_loss_on_target():
    assert ladder.loss_db(ladder.rounded(ladder.design())) == pytest.approx(ladder.TARGET_LOSS_DB, abs=0.01)


def test_empty_ladder_passes_everything():
    assert np.allclose(ladder.s21(bare(), np.array([1e9, 1e10])), 1.0)


def test_series_resistance_divides():
    # 40 halves of 2.5 ohm make 100 ohm between 50 ohm ports
    assert ladder.s21(bare(r0=2.5), np.array([1e6]))[0] == pytest.approx(0.5, abs=1e-6)


def test_shunt_capacitance_falls_with_frequency():
    low, high = np.abs(ladder.s21(bare(c0=50e-15), np.array([1e8, 2e10])))
    assert low == pytest.approx(1.0, abs=1e-3)
    assert high < 0.9 * low


def test_loss_grows_with_the_skin_term():
    assert ladder.loss_db(ladder.build(20.0)) > ladder.loss_db(ladder.build(10.0))


@pytest.mark.parametrize("value, text", [(57e-15, "57f"), (71.25e-12, "71.25p"), (55770.0, "55.77k"), (0.05, "0.05")])
def test_spice_values(value, text):
    assert ladder.spice(value) == text


def test_unreachable_loss_fails(monkeypatch):
    monkeypatch.setattr(ladder, "TARGET_LOSS_DB", 80.0)
    with pytest.raises(ladder.LadderError):
        ladder.design()
    assert ladder.main(["--out", os.devnull]) != 0

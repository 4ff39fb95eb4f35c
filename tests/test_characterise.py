import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
from characterise import CharacteriseError  # noqa: E402



def tanh_stage(gain, swing, offset=0.0):
    x = np.concatenate([np.linspace(-2e-3, 2e-3, 401), np.linspace(-0.3, 0.3, 601)])
    return x, swing * np.tanh(gain * (x - offset) / swing)


def test_limiting_fit_known_stage():
    x, y = tanh_stage(3.5, 0.28, 1e-3)
    gain, swing, crossing, misfit = characterise.limiting_fit(x, y)
    assert gain == pytest.approx(3.5, rel=0.01)
    assert swing == pytest.approx(0.28, rel=2e-3)
    assert crossing == pytest.approx(1e-3, abs=1e-5)
    assert misfit < 0.1


def test_limiting_fit_tells_gain_and_swing_apart():
    x, y = tanh_stage(7.0, 0.14)
    gain, swing, _, _ = characterise.limiting_fit(x, y)
    assert gain == pytest.approx(7.0, rel=0.01)
    assert swing == pytest.approx(0.14, rel=1e-3)


def test_limiting_fit_rejects_an_inverting_stage():
    x, y = tanh_stage(3.5, 0.28)
    with pytest.raises(CharacteriseError, match="monotonic"):
        characterise.limiting_fit(x, -y)


def test_limiting_fit_rejects_a_stage_that_does_not_limit():
    x = np.linspace(-0.3, 0.3, 601)
    with pytest.raises(CharacteriseError, match="limit"):
        characterise.limiting_fit(x, 3.5 * x)


def test_two_pole_fit_finds_both_poles():
    frequency = np.geomspace(1e8, 1e11, 121)
    omega = 2 * np.pi * frequency
    response = 3.5 / ((1 + 1j * omega * 6e-12) * (1 + 1j * omega * 2e-12))
    first, second, misfit = characterise.two_pole_fit(frequency, response)
    assert first == pytest.approx(6e-12, rel=0.05)
    assert second == pytest.approx(2e-12, rel=0.1)
    assert misfit < 0.01


def test_group_delay_of_a_pure_delay():
    frequency = np.geomspace(1e8, 1e11, 121)
    response = 0.99 * np.exp(-2j * np.pi * frequency * 3.5e-12)
    assert characterise.group_delay(frequency, response) == pytest.approx(3.5e-12, rel=1e-6)
    assert characterise.group_delay(frequency, np.conj(response)) == pytest.approx(-3.5e-12, rel=1e-6)


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed",
    "Error: Transient op failed, timestep too small",
    "doing analysis\nsingular matrix:  check node xafe.n1\nNote: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed",
    "measure tran x failed!",
])
def test_check_log_fails_on_a_failed_operating_point(line):
    with pytest.raises(CharacteriseError):
        characterise.check_log("deck", f"start\n{line}\nchain_done = 1\n", 0, "chain_done = 1")


def test_check_log_passes_a_singular_matrix_that_a_stepping_solved():
    text = ("start\nsingular matrix:  check node xafe.n1\nNote: Starting dynamic gmin stepping\n"
            "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\nchain_done = 1\n")
    characterise.check_log("deck", text, 0, "chain_done = 1")


def test_check_log_needs_the_end_marker_and_a_clean_exit():
    with pytest.raises(CharacteriseError, match="no 'chain_done = 1'"):
        characterise.check_log("deck", "Note: Dynamic gmin stepping completed\n", 0, "chain_done = 1")
    with pytest.raises(CharacteriseError, match="exit 1"):
        characterise.check_log("deck", "chain_done = 1\n", 1, "chain_done = 1")
    characterise.check_log("deck", "Note: Dynamic gmin stepping completed\nchain_done = 1\n", 0, "chain_done = 1")


def sample_params():
    params = {name: 1.0 for name in characterise.SCALARS}
    tables = {name: np.arange(4, dtype=float) for name in characterise.TABLES}
    tables["dac_mv"] = np.linspace(-20, 20, 64)
    return params, tables


def test_parameter_file_round_trip(tmp_path):
    params, tables = sample_params()
    params["stage2_gain"] = 3.4944
    path = characterise.write_params(tmp_path / "slice.params", params, tables, "test")
    read, read_tables = characterise.read_params(path)
    assert read["stage2_gain"] == 3.4944
    assert np.allclose(read_tables["dac_mv"], tables["dac_mv"])
    text = path.read_text().splitlines()
    first_table = min(index for index, line in enumerate(text) if line.split()[0] in characterise.TABLES)
    assert all(line.split()[0] not in characterise.TABLES for line in text[1:first_table])


def test_parameter_file_refuses_a_missing_or_infinite_value(tmp_path):
    params, tables = sample_params()
    del params["deser_delay_ps"]
    with pytest.raises(CharacteriseError, match="deser_delay_ps"):
        characterise.write_params(tmp_path / "a.params", params, tables, "test")
    params, tables = sample_params()
    params["win_hi_mv"] = float("nan")
    with pytest.raises(CharacteriseError, match="win_hi_mv"):
        characterise.write_params(tmp_path / "b.params", params, tables, "test")


def bad_params(path, kind):
    """A parameter file with one fault: a short table, a value that is not a number, or a missing name."""
    lines = [f"{name} 1" for name in characterise.SCALARS]
    tables = [f"{name} 4 0 1 2 3" for name in characterise.TABLES]
    if kind == "short":
        tables[1] = f"{characterise.TABLES[1]} 4 0 1 2"
    elif kind == "garbled":
        lines[3] = f"{characterise.SCALARS[3]} garbled_value"
    else:
        del lines[-1]
    path.write_text("\n".join(lines + tables) + "\n")
    return path


@pytest.mark.parametrize("kind, message", [("short", "announced"), ("garbled", "garbled_value"), ("missing", "missing")])
def test_read_params_fails_on_a_bad_file(tmp_path, kind, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_params(bad_params(tmp_path / "bad.params", kind))


def test_read_params_fails_on_a_missing_file(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_params(tmp_path / "none.params")


def test_deser_bits_name_their_stream_and_position():
    bits = characterise.deser_bits(800)
    seen = {}
    for first in range(700):
        seen.setdefault(tuple(bits[first + 4 * j] for j in range(8)), []).append(first)
    assert max(len(firsts) for firsts in seen.values()) == 1 or all(
        max(firsts) - min(firsts) > characterise.DESER_MAX_DELAY_NS * 10 for firsts in seen.values() if len(firsts) > 1)


def synthetic_tree(first_bit_ps, latch_first_ps, delay_ps, word_first):
    """Latch clock with crossings every 100 ps, and a tree word of deser_bits on each clk312 edge."""
    step = 1e-12
    time = np.arange(0, 12000) * step
    latch = np.sin(np.pi * (time - latch_first_ps * 1e-12) / 100e-12)
    bits = characterise.deser_bits(200)
    words = np.zeros((8, len(time)))
    ck312 = np.zeros(len(time))
    for m in range(3):
        first = word_first + 32 * m
        decision = first_bit_ps + 100 * first + 50
        edge = decision + delay_ps
        high = (time >= (edge - 1600) * 1e-12) & (time < (edge + 1600) * 1e-12)
        ck312[(time >= edge * 1e-12) & (time < (edge + 1600) * 1e-12)] = 1.2
        for j in range(8):
            words[j, high] = 1.2 * bits[first + 4 * j]
    return time, latch, list(words), ck312


def test_word_delays_known_answer():
    time, latch, words, ck312 = synthetic_tree(50, 100, 5450, 9)
    delays = characterise.word_delays(time, latch, words, ck312, 1.2, 0.0, 50e-12, 0.0)
    assert len(delays) >= 2
    assert np.allclose(delays * 1e12, 5450, atol=1.0)


def test_word_delays_follow_the_sampler_centre():
    time, latch, words, ck312 = synthetic_tree(50, 105, 5450, 9)
    delays = characterise.word_delays(time, latch, words, ck312, 1.2, -5.0, 50e-12, 0.0)
    assert np.allclose(delays * 1e12, 5450, atol=1.0)


def test_word_delays_never_place_a_wrong_word_at_the_true_delay():
    time, latch, words, ck312 = synthetic_tree(50, 100, 5450, 9)
    words[3] = 1.2 - words[3]
    delays = characterise.word_delays(time, latch, words, ck312, 1.2, 0.0, 50e-12, 0.0)
    assert not np.any(np.abs(delays * 1e12 - 5450) < 50)


def test_deck_text_puts_the_title_first_and_fills_every_field():
    fills = {"SOURCE_P": "dc 0", "SOURCE_N": "dc 0", "PULSE_P": "dc 0", "PULSE_N": "dc 0", "CLOCK_PHASE": "0"}
    text = characterise.deck_text("char_lane.sp", "/h.spice", "/n.spice", {**fills, "STOP": "1n"})
    lines = text.splitlines()
    assert lines[0].startswith("demlarx characterisation")
    assert lines[1] == '.include "/h.spice"' and lines[2] == '.include "/n.spice"'
    assert ".subckt rx_afe" in text and "@" not in text
    with pytest.raises(CharacteriseError, match="@STOP@"):
        characterise.deck_text("char_lane.sp", "/h.spice", "/n.spice", fills)


def test_nrz_drive_is_a_sum_of_one_bit_pulses():
    bits = [1, 0, 0, 1, 1, 0]
    times, volts = characterise.nrz_drive(bits, 25.0, 0.3)
    pulse_times, pulse_volts = characterise.nrz_drive([1], 25.0, 0.0)
    grid = np.linspace(0.0, 1.0, 2001)
    total = np.interp(grid, times, volts)
    edge = 25e-12 / 0.6 * 1e9
    one = lambda start: np.interp(grid, [start - edge / 2, start + edge / 2, start + 0.1 - edge / 2, start + 0.1 + edge / 2],
                                  [0, 0.0125, 0.0125, 0], left=0, right=0)
    summed = sum((1 if bit else -1) * one(0.3 + 0.1 * index) for index, bit in enumerate(bits[:-1]))
    held = np.interp(grid, [0.3 + 0.5 - edge / 2, 0.3 + 0.5 + edge / 2], [0, -0.0125], left=0, right=-0.0125)
    assert np.allclose(total, summed + held, atol=1e-9)
    assert max(volts) == pytest.approx(0.0125) and min(volts) == pytest.approx(-0.0125)


def test_fit_pulse_recovers_a_known_pulse():
    step = 1e-12
    time = np.arange(0, 3300) * step
    true = np.zeros(1300)
    true[80:230] = np.sin(np.linspace(0, np.pi, 150)) * 0.4
    true[230:400] = -0.02
    bits = [1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1]
    symbols = np.array([1.0 if bit else -1.0 for bit in bits])
    pad = np.zeros_like(time)
    for index in range(40):
        symbol = symbols[min(index, len(symbols) - 1)]
        start = 300 + 100 * index
        if start >= len(time):
            break
        stop = min(start + len(true), len(time))
        pad[start:stop] += symbol * true[:stop - start] * 0.025
    pulse, residual = characterise.fit_pulse(time, pad, bits, 25.0, 300e-12)
    assert np.allclose(pulse, true, atol=1e-6)
    assert residual < 1e-6
    doubled, _ = characterise.fit_pulse(time, pad, bits, 12.5, 300e-12)
    assert np.allclose(doubled, 2 * true, atol=1e-6)
    flipped, _ = characterise.fit_pulse(time, -pad, bits, 25.0, 300e-12)
    assert np.allclose(flipped, -true, atol=1e-6)


def test_fit_pulse_needs_enough_bits():
    time = np.arange(0, 1000) * 1e-12
    with pytest.raises(CharacteriseError, match="bits in the run"):
        characterise.fit_pulse(time, np.zeros_like(time), [1, 0, 1], 25.0, 300e-12)


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def synthetic_sd(folder, assert_mv=38.0, release_mv=-4.0, filter_ns=3.0, block_ns=5.0, staircase_mv=None):
    levels = np.array(characterise.SD_LEVELS_MV, dtype=float)
    curve = -52.0 + 0.9 * levels
    hold = characterise.SD_HOLD_NS
    step = len(levels) * hold
    stop = step + characterise.SD_STEP_HOLD_NS
    time = np.arange(0.0, stop, 0.01) * 1e-9
    rect = np.empty_like(time)
    value = curve[0]
    for index, moment in enumerate(time):
        target = curve[min(int(moment * 1e9 // hold), len(levels) - 1)]
        value += (target - value) * (1 - np.exp(-0.01 / filter_ns))
        rect[index] = value
    block = np.where(time > step * 1e-9, -0.4 * np.exp(-(time - step * 1e-9) / (block_ns * 1e-9)), 0.0)
    raw = np.where(rect > (assert_mv if staircase_mv is None else staircase_mv), 1.2, 0.0)
    write_table(Path(folder) / "sd.dat", ["time", "rect", "block", "raw"], [time, rect * 1e-3, block, raw])
    sweep = np.arange(-0.08, 0.0801, 0.0002)
    write_table(Path(folder) / "sd_up.dat", ["v-sweep", "rampraw"], [sweep, np.where(sweep * 1e3 > assert_mv, 1.2, 0.0)])
    down = sweep[::-1]
    write_table(Path(folder) / "sd_down.dat", ["v-sweep", "rampraw"], [down, np.where(down * 1e3 > release_mv, 1.2, 0.0)])
    return curve


def test_rectifier_known_curve_filter_block_and_thresholds(tmp_path):
    curve = synthetic_sd(tmp_path)
    params, tables = characterise.rectifier(tmp_path, 1.2)
    assert params["sd_assert_mv"] == pytest.approx(38.0, abs=0.2)
    assert params["sd_release_mv"] == pytest.approx(-4.0, abs=0.2)
    assert params["sd_filter_ns"] == pytest.approx(3.0, rel=0.05)
    assert params["sd_block_ns"] == pytest.approx(5.0, rel=0.02)
    assert np.allclose(tables["sd_rect_mv"], curve, atol=0.5)


def test_rectifier_thresholds_keep_their_order(tmp_path):
    synthetic_sd(tmp_path, assert_mv=20.0, release_mv=-15.0, filter_ns=1.5)
    params, _ = characterise.rectifier(tmp_path, 1.2)
    assert params["sd_assert_mv"] == pytest.approx(20.0, abs=0.2)
    assert params["sd_release_mv"] == pytest.approx(-15.0, abs=0.2)
    assert params["sd_filter_ns"] == pytest.approx(1.5, rel=0.05)


def test_rectifier_quiet_level_raises_the_assert_threshold(tmp_path):
    # the dc sweep trips at 10 mV, but the staircase stays low at the 20 mV level and asserts at 47 mV
    curve = synthetic_sd(tmp_path, assert_mv=10.0, staircase_mv=30.0)
    params, _ = characterise.rectifier(tmp_path, 1.2)
    assert params["sd_assert_mv"] == pytest.approx(curve[5], abs=0.5)
    assert params["sd_release_mv"] == pytest.approx(-4.0, abs=0.2)


def test_rectifier_level_asserted_below_the_threshold_fails(tmp_path):
    synthetic_sd(tmp_path, assert_mv=15.0, staircase_mv=0.0)
    with pytest.raises(CharacteriseError, match="sd_raw is 1 at level 60 mV"):
        characterise.rectifier(tmp_path, 1.2)


def test_rectifier_staircase_that_never_asserts_fails(tmp_path):
    synthetic_sd(tmp_path, staircase_mv=500.0)
    with pytest.raises(CharacteriseError, match="never asserts"):
        characterise.rectifier(tmp_path, 1.2)


def test_rectifier_fails_without_a_release(tmp_path):
    synthetic_sd(tmp_path, release_mv=-100.0)
    with pytest.raises(CharacteriseError, match="release 0"):
        characterise.rectifier(tmp_path, 1.2)


def test_rectifier_fails_on_a_missing_table(tmp_path):
    with pytest.raises(CharacteriseError, match="sd.dat"):
        characterise.rectifier(tmp_path, 1.2)


def synthetic_sampler(folder, decision_ps, aperture_ps, crossing_ps=234.0):
    """Copies whose slave output flips where the data step passes decision_ps, and whose master output at the
    clock crossing follows the step with a 10 to 90 % width of aperture_ps."""
    time = np.arange(0.0, 500.0, 0.5) * 1e-12
    names, columns = ["time"], [time]
    tau = aperture_ps / 2.2
    for index, step in enumerate(characterise.sampler_steps()):
        clock = 0.15 * np.tanh((time - crossing_ps * 1e-12) / 10e-12)
        slave = 0.2 * np.tanh((decision_ps - step) / 2.0) * (time > crossing_ps * 1e-12)
        master = -0.16 + 0.32 * (1 - np.exp(-max(crossing_ps - step, 0.0) / tau)) + 0 * time
        names += [f"v(clkp{index})-v(clkn{index})", f"v(rp{index})-v(rn{index})", f"v(xsamp{index}.mrp)-v(xsamp{index}.mrn)"]
        columns += [clock, slave, master]
    write_table(Path(folder) / "sampler.dat", names, columns)


def test_sampler_timing_known_centre_and_aperture(tmp_path):
    synthetic_sampler(tmp_path, decision_ps=229.0, aperture_ps=20.0)
    params, figures = characterise.sampler_timing(tmp_path)
    assert params["sampler_centre_ps"] == pytest.approx(-5.0, abs=0.5)
    assert params["sampler_aperture_ps"] == pytest.approx(20.0, rel=0.1)
    assert figures["sampler_clock_delay_ps"] == pytest.approx(234.0 - characterise.SAMPLER_CLOCK_PHASE_PS - 16.5, abs=0.5)


def test_sampler_timing_sign_of_a_late_decision(tmp_path):
    synthetic_sampler(tmp_path, decision_ps=240.0, aperture_ps=14.0)
    params, _ = characterise.sampler_timing(tmp_path)
    assert params["sampler_centre_ps"] == pytest.approx(6.0, abs=0.5)
    assert params["sampler_aperture_ps"] == pytest.approx(14.0, rel=0.15)


def test_sampler_timing_fails_when_the_decision_never_flips(tmp_path):
    synthetic_sampler(tmp_path, decision_ps=400.0, aperture_ps=10.0)
    with pytest.raises(CharacteriseError, match="does not flip"):
        characterise.sampler_timing(tmp_path)


def test_sweep_table_reads_a_downward_sweep(tmp_path):
    write_table(tmp_path / "down.dat", ["i-sweep", "pad"], [np.array([0.0, -1e-3, -2e-3]), np.array([0.0, -0.1, -0.2])])
    sweep = characterise.sweep_table(tmp_path, "down.dat")
    assert list(sweep.time) == [-2e-3, -1e-3, 0.0]
    assert list(sweep.column("pad")) == [-0.2, -0.1, 0.0]


@pytest.mark.parametrize("text", ["i-sweep pad\n0 0\n1 x\n2 2\n", "i-sweep pad\n0 0\n1 nan\n2 2\n", "i-sweep pad\n0 0\n1\n2 2\n",
                                  "i-sweep pad\n"])
def test_sweep_table_fails_on_a_garbled_table(tmp_path, text):
    (tmp_path / "bad.dat").write_text(text)
    with pytest.raises(CharacteriseError):
        characterise.sweep_table(tmp_path, "bad.dat")


def fake_ngspice(monkeypatch, output):
    decks = []

    def run(arguments, cwd, stdout, stderr):
        decks.append((Path(cwd) / arguments[-1]).read_text())
        stdout.write(output)
        return SimpleNamespace(returncode=0)

    monkeypatch.setattr(characterise.subprocess, "run", run)
    return decks


def test_failed_start_runs_once_from_plain_newton(tmp_path, monkeypatch):
    (tmp_path / "char_x.sp").write_text(".option rshunt=1e12 noopiter\n")
    decks = fake_ngspice(monkeypatch, "x_done = 1\n")
    text = characterise.retry_start(tmp_path, "char_x", "x_done = 1", CharacteriseError("char_x: gmin stepping failed"))
    assert text == "x_done = 1\n"
    assert len(decks) == 1 and "itl1=5000 itl6=500" in decks[0] and "noopiter" not in decks[0]


def test_failure_from_both_starts_fails(tmp_path, monkeypatch):
    (tmp_path / "char_x.sp").write_text(".option noopiter\n")
    fake_ngspice(monkeypatch, "Warning: source stepping failed\n")
    with pytest.raises(CharacteriseError, match="gmin stepping failed; from plain Newton iterations too"):
        characterise.retry_start(tmp_path, "char_x", "x_done = 1", CharacteriseError("char_x: gmin stepping failed"))


def test_deck_without_a_second_start_keeps_its_failure(tmp_path, monkeypatch):
    (tmp_path / "char_x.sp").write_text(".option reltol=1e-4\n")
    decks = fake_ngspice(monkeypatch, "x_done = 1\n")
    with pytest.raises(CharacteriseError, match="first failure"):
        characterise.retry_start(tmp_path, "char_x", "x_done = 1", CharacteriseError("first failure"))
    assert decks == []


# edge area from balanced data

@pytest.mark.parametrize("average_mv", [0.5, -0.3])
def test_edge_area_from_the_balanced_average(monkeypatch, tmp_path, average_mv):
    monkeypatch.setattr(characterise.integrator, "balanced_average", lambda *args, **kwargs: (average_mv, 126))
    area, average = characterise.edge_area(tmp_path, "header.spice", "cells.spice", 1.2, 25.0)
    assert area == pytest.approx(average_mv * 25400 / 126)
    assert average == average_mv


def test_failed_balanced_run_fails(monkeypatch, tmp_path):
    def fail(*args, **kwargs):
        raise characterise.integrator.IntegratorError("balanced.dat: ef4's average still moves")

    monkeypatch.setattr(characterise.integrator, "balanced_average", fail)
    with pytest.raises(CharacteriseError, match="balanced data: .*still moves"):
        characterise.edge_area(tmp_path, "header.spice", "cells.spice", 1.2, 25.0)

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import model_eye  # noqa: E402
from tools.prbs import prbs7  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
WORD_DELAY_PS = 105.0 + 30.0 + 5450.0
LEAD_IN_PS = 2000.0


def synthetic_params(path, **changes):
    """A slice whose channel turns each bit into a trapezoid with 50 ps edges, and round numbers elsewhere."""
    params = {
        "channel_pulse_step_ps": 1.0, "channel_peak_ps": 105.0,
        "loop_cap_pf": 0.2, "loop_leak_mohm": 18.0, "loop_input_pole_ns": 40.0,
        "loop_rail_hi_mv": 620.0, "loop_rail_lo_mv": -830.0, "loop_edge_area_mv_ps": 0.0, "win_hi_mv": 250.0, "win_lo_mv": -230.0,
        "sd_block_ns": 5.0, "sd_filter_ns": 3.0, "sd_assert_mv": 38.0, "sd_release_mv": -4.0,
        "sampler_offset_mv": 0.0, "sampler_centre_ps": -5.0, "sampler_aperture_ps": 20.0,
        "clock_delay_ps": 15.0, "data_delay_ps": 30.0, "deser_delay_ps": 5450.0,
    }
    for stage in range(1, 5):
        params.update({f"stage{stage}_gain": 3.5, f"stage{stage}_swing_mv": 280.0, f"stage{stage}_pole1_ps": 3.0,
                       f"stage{stage}_pole2_ps": 2.0, f"follower{stage}_gain": 0.997, f"follower{stage}_delay_ps": 3.0})
    pulse = np.interp(np.arange(300.0), [30, 80, 130, 180], [0.0, 0.5, 0.5, 0.0], left=0.0, right=0.0)
    tables = {
        "channel_pulse": pulse, "dac_mv": 0.4 * (np.arange(64) - 32),
        "sum_ctl_mv": [-800.0, 0.0, 800.0], "sum_mv": [-1.7, 0.0, 1.7],
        "loop_input_mv": [-150.0, 0.0, 150.0], "loop_current_ua": [2.5, 0.0, -2.5],
        "sd_level_mv": [0.0, 50.0, 100.0, 300.0], "sd_rect_mv": [-50.0, 10.0, 100.0, 160.0],
    }
    params.update(changes)
    return characterise.write_params(path, params, tables, "test case: synthetic slice")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    executable = folder / "model_tb.vvp"
    sources = [str(path) for path in model_eye.model_sources()] + [str(CASES / "model_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(executable), *sources], check=True)
    return folder, executable, synthetic_params(folder / "slice.params")


def run(model, **plusargs):
    folder, executable, params = model
    arguments = ["vvp", "-n", str(executable), f"+params={plusargs.pop('params', params)}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    words = [(float(time), int(value, 16)) for time, value in re.findall(r"^word (\S+) (\S+)$", done.stdout, re.M)]
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, words, figures


def expected_word(edge_ps, rotation):
    """d[8n + j] carries serial bit 32 m + rotation + 4 j + n of word m."""
    m = round((edge_ps - LEAD_IN_PS - WORD_DELAY_PS) / 100.0 - rotation) // 32
    bits = prbs7(32 * m + rotation + 64)
    value = 0
    for n in range(4):
        for j in range(8):
            index = 32 * m + rotation + 4 * j + n
            if index < 0:
                return None
            value |= bits[index] << (8 * n + j)
    return value


@pytest.mark.parametrize("rotation", [0, 5, 31])
def test_words_carry_the_datasheet_bit_order(model, rotation):
    done, words, _ = run(model, view="coarse", rotation=rotation, stop_ns=60)
    assert done.returncode == 0, done.stdout + done.stderr
    checked = [(edge, value, expected_word(edge, rotation)) for edge, value in words]
    checked = [entry for entry in checked if entry[2] is not None]
    assert len(checked) >= 8
    assert all(value == wanted for _, value, wanted in checked), [f"{value:08x}/{wanted:08x}" for _, value, wanted in checked]


def test_a_swapped_stream_pair_is_told_apart(model):
    _, words, _ = run(model, view="coarse", rotation=0, stop_ns=40)
    edge, value = next((edge, value) for edge, value in words if expected_word(edge, 0) is not None)
    swapped = ((value & 0xFF) << 8) | ((value >> 8) & 0xFF) | (value & 0xFFFF0000)
    assert swapped != expected_word(edge, 0)


def test_clk312_stops_while_reset_is_low(model):
    done, words, figures = run(model, view="coarse", stop_ns=60, hold_from_ns=20, hold_to_ns=35)
    assert done.returncode == 0
    assert figures["held_edges"] == 0
    assert not any(20000 < edge < 35000 for edge, _ in words)
    assert any(edge > 40000 for edge, _ in words)


@pytest.mark.parametrize("code, high, low", [(0, 1, 0), (63, 0, 1), (32, 0, 0)])
def test_window_flags_follow_the_trim_code(model, code, high, low):
    done, _, figures = run(model, view="coarse", vin_mvppd=0, trim=code, stop_ns=2000)
    assert done.returncode == 0, done.stdout
    assert (figures["ofs_hi"], figures["ofs_lo"]) == (high, low)


def test_signal_detect_asserts_with_data_and_not_on_a_dark_line(model):
    _, _, lit = run(model, view="coarse", vin_mvppd=100, stop_ns=100)
    _, _, dark = run(model, view="coarse", vin_mvppd=0, stop_ns=100)
    assert lit["sd_raw"] == 1 and dark["sd_raw"] == 0


def test_noise_is_repeatable_with_its_seed(model):
    first = run(model, view="coarse", vin_mvppd=0, noise_mv_rms=1, seed=3, stop_ns=50)[1]
    again = run(model, view="coarse", vin_mvppd=0, noise_mv_rms=1, seed=3, stop_ns=50)[1]
    other = run(model, view="coarse", vin_mvppd=0, noise_mv_rms=1, seed=4, stop_ns=50)[1]
    assert first == again and first != other
    assert len({value for _, value in first}) > 2


def test_missing_parameter_file_is_fatal(model):
    done, _, _ = run(model, params=model[0] / "none.params", stop_ns=10)
    assert "cannot open parameter file" in done.stdout


def test_parameter_out_of_range_is_fatal(model, tmp_path):
    params = synthetic_params(tmp_path / "bad.params", win_hi_mv=-300.0)
    done, _, _ = run(model, params=params, stop_ns=10)
    assert "window" in done.stdout and "FATAL" in done.stdout


def test_input_out_of_range_is_reported(model):
    done, _, _ = run(model, vin_mvppd=1500, stop_ns=10)
    assert "vin_mvppd" in done.stdout and "ERROR" in done.stdout


def test_model_passes_verilator(tmp_path):
    assert shutil.which("verilator"), "verilator is not installed"
    sources = [str(path) for path in model_eye.model_sources()]
    done = subprocess.run(["verilator", "--lint-only", "--timing", "-Wno-fatal", "--top-module", "slice_model", *sources],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr


def test_fine_view_samples_the_same_bits(model):
    done, words, _ = run(model, view="fine", rotation=3, stop_ns=30)
    assert done.returncode == 0, done.stdout + done.stderr
    checked = [(value, expected_word(edge, 3)) for edge, value in words if expected_word(edge, 3) is not None]
    assert len(checked) >= 4
    assert all(value == wanted for value, wanted in checked)


def test_fine_view_takes_the_clock_phase(model):
    # the default decision lies at 30 ps of each bit, this phase puts it at 46.5 ps, still inside the eye
    _, words, _ = run(model, view="fine", rotation=0, stop_ns=30, clock_phase_ps=20)
    checked = [(value, expected_word(edge, 0)) for edge, value in words if expected_word(edge, 0) is not None]
    assert checked and all(value == wanted for value, wanted in checked)


def test_loop_follows_an_offset_with_data(model):
    # A limited output moves its average only through its crossings: 280 mV over a bit for each of the
    # 0.5 transitions a bit, at 2 / (100 ps x 0.5 mV/ps) a mV of offset, a sensitivity of 5.6. Against the
    # sum pair's 1.7 mV per 800 mV and the leak (18 Mohm at 1/60 uA/mV), 0.4 mV moves the integrator 148 mV.
    _, _, low = run(model, view="coarse", vin_mvppd=25, chain_offset_mv=-0.2, stop_ns=8000)
    _, _, high = run(model, view="coarse", vin_mvppd=25, chain_offset_mv=0.2, stop_ns=8000)
    sensitivity = 280 * 0.5 * 2 / (100 * 0.5)
    expected = 0.4 * sensitivity / (sensitivity * 1.7 / 800 + 1 / (18e6 * 2.5e-6 / 0.150))
    assert low["integrator_mv"] - high["integrator_mv"] == pytest.approx(expected, rel=0.3)


@pytest.mark.parametrize("area", [50.0, -50.0])
def test_edge_area_moves_the_integrator_against_it(model, tmp_path, area):
    # PRBS7's 64 edges in 127 bits add 50 mV ps x 0.504 / 100 ps = 0.25 mV to ef4's average, which the loop
    # cancels at the same sensitivity and leak as an input offset
    _, _, plain = run(model, view="coarse", vin_mvppd=25, stop_ns=8000)
    params = synthetic_params(tmp_path / "edge.params", loop_edge_area_mv_ps=area)
    _, _, moved = run(model, params=params, view="coarse", vin_mvppd=25, stop_ns=8000)
    sensitivity = 280 * 0.5 * 2 / (100 * 0.5)
    expected = -area * 64 / 127 / 100 / (sensitivity * 1.7 / 800 + 1 / (18e6 * 2.5e-6 / 0.150))
    assert moved["integrator_mv"] - plain["integrator_mv"] == pytest.approx(expected, rel=0.3)

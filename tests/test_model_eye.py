import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_eye  # noqa: E402
from tools.lanemeasure import MeasureError, Table  # noqa: E402
from tools.prbs import prbs7  # noqa: E402

BITS = 200
START_PS = 2000.0
EDGE_PS = 20.0
VALUES = {"sampler_centre_ps": -5.0, "clock_delay_ps": 15.0}


def waveform(time_ps, delay_ps, level):
    """PRBS7 as +/-level on each side, each edge a ramp of EDGE_PS centred delay_ps after its bit boundary."""
    bits = np.array(prbs7(BITS)) * 2 - 1
    boundaries = START_PS + 50 + delay_ps + 100 * np.arange(BITS)
    times, volts = [0.0], [float(bits[0]) * level]
    for index in range(1, BITS):
        if bits[index] != bits[index - 1]:
            times += [boundaries[index] - EDGE_PS / 2, boundaries[index] + EDGE_PS / 2]
            volts += [bits[index - 1] * level, bits[index] * level]
    times.append(time_ps[-1])
    volts.append(volts[-1])
    return np.interp(time_ps, times, volts)


def synthetic(o4_delay_ps=30.0, s2_delay_ps=13.0, clock_phase_ps=10.0, swap=False):
    time_ps = np.arange(0.0, START_PS + 100 * BITS, 0.5)
    pad = waveform(time_ps, 0.0, 0.006)
    s2 = waveform(time_ps, s2_delay_ps, 0.1)
    o4 = waveform(time_ps, o4_delay_ps, 0.25)
    clock = 0.15 * np.sin(np.pi * (time_ps - clock_phase_ps) / 100.0)
    if swap:
        o4 = -o4
    columns = [time_ps * 1e-12, pad, -pad, s2, -s2, o4, -o4, clock, -clock]
    names = ["time", "padp", "padn", "s2p", "s2n", "o4p", "o4n", "clkp", "clkn"]
    return Table("synthetic", names, np.column_stack(columns))


def test_known_eyes_delays_and_phase():
    eye = model_eye.measure_eye(synthetic(), VALUES, -250.0, BITS)
    assert eye.data_delay_ps == pytest.approx(30.0, abs=0.5)
    assert eye.data_delay_s2_ps == pytest.approx(13.0, abs=0.5)
    assert eye.eye_height_mv == pytest.approx(1000.0, abs=1.0)
    assert eye.eye_height_s2_mv == pytest.approx(400.0, abs=1.0)
    assert eye.sampling_instant_ps == pytest.approx(30.0, abs=0.5)
    assert eye.clock_phase_ps == pytest.approx((30.0 + 5.0 - 15.0 - 16.5) % 200, abs=0.5)
    assert eye.decision_delay_ps == pytest.approx(10.0)
    assert eye.eye_left_ps == pytest.approx(eye.eye_right_ps, abs=0.5)
    assert eye.integrator_start_mv == -250.0


def test_a_later_eye_moves_the_instant_and_the_phase():
    early = model_eye.measure_eye(synthetic(o4_delay_ps=30.0), VALUES, 0.0, BITS)
    late = model_eye.measure_eye(synthetic(o4_delay_ps=42.0), VALUES, 0.0, BITS)
    assert late.sampling_instant_ps - early.sampling_instant_ps == pytest.approx(12.0, abs=0.5)
    assert late.clock_phase_ps - early.clock_phase_ps == pytest.approx(12.0, abs=0.5)
    assert late.data_delay_ps - early.data_delay_ps == pytest.approx(12.0, abs=0.5)


def test_the_clock_phase_does_not_move_the_eye_centre():
    first = model_eye.measure_eye(synthetic(clock_phase_ps=10.0), VALUES, 0.0, BITS)
    second = model_eye.measure_eye(synthetic(clock_phase_ps=60.0), VALUES, 0.0, BITS)
    assert first.sampling_instant_ps == pytest.approx(second.sampling_instant_ps, abs=0.5)


def test_an_inverted_pair_fails():
    with pytest.raises(MeasureError):
        model_eye.measure_eye(synthetic(swap=True), VALUES, 0.0, BITS)


def test_lane_clock_phase_wraps_into_one_clock_period():
    assert model_eye.lane_clock_phase(10.0, 15.0, -5.0) == pytest.approx(183.5)
    assert model_eye.lane_clock_phase(90.0, 15.0, 5.0) == pytest.approx(53.5)


def test_a_missing_column_fails():
    table = synthetic()
    table = Table("synthetic", [name if name != "s2n" else "other" for name in table.names], table.data)
    with pytest.raises(MeasureError, match="s2n"):
        model_eye.measure_eye(table, VALUES, 0.0, BITS)


def test_a_flat_eye_fails():
    table = synthetic()
    table.data[:, table.names.index("o4p")] = 0.0
    table.data[:, table.names.index("o4n")] = 0.0
    with pytest.raises(MeasureError):
        model_eye.measure_eye(table, VALUES, 0.0, BITS)


@pytest.mark.parametrize("text", [
    "[52000] %Error: channel_model.sv:111: Assertion failed in slice_model_bench.slice.channel",
    "ERROR: /work/main/model/ofs_amp_model.sv:80: ofs_amp_model: integrator 700 mV outside its rails",
    "FATAL: /work/main/model/model_pkg.sv:23: slice_model: cannot open parameter file x",
])
def test_a_model_error_is_caught(text):
    assert model_eye.MODEL_FAILURES.search("integrator_mv = 1.0\n" + text + "\n")


def test_a_clean_model_log_passes():
    clean = "integrator_mv = -59.5\nofs_hi = 0\n- Verilator: $finish at 32us; walltime 0.1 s\n"
    assert not model_eye.MODEL_FAILURES.search(clean)


def test_the_plain_bench_holds_no_record():
    text = model_eye.bench()
    assert text == model_eye.BENCH
    assert "record" not in text and text.count("endmodule") == 1


def test_the_recorder_adds_to_the_plain_bench():
    plain = model_eye.bench()
    text = model_eye.bench((50, 2))
    assert text.startswith(plain[:plain.index("endmodule")])
    assert text.endswith("  end\n\nendmodule\n") and text.count("endmodule") == 1
    assert "localparam int COLUMNS = 50;" in text and "localparam int STEP_PS = 2;" in text
    assert '$value$plusargs("record=%s", path)' in text and '$value$plusargs("start_ps=%f", start_ps)' in text
    assert "@COLUMNS@" not in text and "@STEP_PS@" not in text


@pytest.mark.parametrize("recorder", [(0, 2), (50, 0)])
def test_an_empty_record_fails(recorder):
    with pytest.raises(model_eye.ModelError):
        model_eye.bench(recorder)

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bathtub  # noqa: E402
from bathtub import BathtubError  # noqa: E402
from model import budget  # noqa: E402
from tools.prbs import prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bathtub"
OFFSETS = np.arange(-50.0, 50.0, 2.0)


def prbs_rows(bits=254, level=100.0, centre_ps=10.0, width_ps=40.0):
    """PRBS7 bits at +/-level, open within width_ps / 2 of centre_ps and closing linearly to zero beyond."""
    signs = np.array(prbs7(bits)) * 2.0 - 1.0
    shape = np.clip((width_ps / 2 + 30 - np.abs(OFFSETS - centre_ps)) / 30, 0.0, 1.0)
    return signs, signs[:, None] * level * shape[None, :]


def test_read_record(tmp_path):
    path = tmp_path / "record.rec"
    path.write_text("# first_offset_ps -49.25 step_ps 2 columns 4\n1 2 3 4 \n-1 -2 -3 -4 \n5 6 7 8 \n")
    offsets, values = bathtub.read_record(path)
    assert offsets == pytest.approx([-49.25, -47.25, -45.25, -43.25])
    assert values.shape == (3, 4)
    assert values[1, 3] == -4.0


@pytest.mark.parametrize("name", ["record_header.rec", "record_ragged.rec", "record_nan.rec", "record_text.rec",
                                  "record_empty.rec", "absent.rec"])
def test_a_bad_record_fails(name):
    with pytest.raises(BathtubError):
        bathtub.read_record(CASES / name)


def test_bit_signs_at_the_most_open_column():
    signs, values = prbs_rows(centre_ps=10.0)
    found, centre = bathtub.bit_signs(values)
    assert OFFSETS[centre] == pytest.approx(10.0)
    assert np.array_equal(found, signs)


def test_windows_join_each_bit_to_its_neighbours():
    values = np.arange(12.0).reshape(4, 3)
    offsets, joined = bathtub.windows(np.array([-50.0, -16.0, 18.0]), values)
    assert offsets == pytest.approx([-150, -116, -82, -50, -16, 18, 50, 84, 118])
    assert joined.shape == (2, 9)
    assert joined[1].tolist() == [3, 4, 5, 6, 7, 8, 9, 10, 11]
    with pytest.raises(BathtubError):
        bathtub.windows(offsets[:3], values[:2])


def test_bit_signs_only_among_the_candidates():
    signs, values = prbs_rows(centre_ps=10.0, width_ps=0.0)
    # the eye peaks at 10 ps, outside the candidates, so the candidate nearest to it is taken
    candidates = np.abs(OFFSETS + 10.0) <= 6.0
    found, centre = bathtub.bit_signs(values, candidates)
    assert OFFSETS[centre] == pytest.approx(-4.0)
    assert np.array_equal(found, signs)


def test_bit_signs_that_are_not_prbs7_fail():
    _, values = prbs_rows()
    values[100] = -values[100]
    with pytest.raises(BathtubError, match="PRBS7"):
        bathtub.bit_signs(values)


def test_flat_rows_give_q_of_level_over_noise():
    signs, values = prbs_rows(width_ps=200.0)
    ber = bathtub.ber_curve(OFFSETS, values, signs, 100.0 / 7.034, 0.3)
    assert ber[30] == pytest.approx(1e-12, rel=0.02)
    doubled = bathtub.ber_curve(OFFSETS, values, signs, 2 * 100.0 / 7.034, 0.3)
    assert doubled[30] == pytest.approx(float(budget.q(7.034 / 2)), rel=0.01)


def test_slope_turns_jitter_into_noise():
    # every row rises at 2 mV/ps through its own sign's side, so 5 ps of jitter adds 10 mV rms
    signs = np.array(prbs7(254)) * 2.0 - 1.0
    values = signs[:, None] * 80.0 + 2.0 * OFFSETS[None, :]
    ber = bathtub.ber_curve(OFFSETS, values, signs, 10.0, 5.0)
    sigma = np.sqrt(10.0 ** 2 + 10.0 ** 2)
    # at 20 ps the ones stand 120 mV and the zeros 40 mV from the threshold
    ones = np.count_nonzero(signs > 0)
    expected = (ones * budget.q(120.0 / sigma) + (len(signs) - ones) * budget.q(40.0 / sigma)) / len(signs)
    assert OFFSETS[35] == 20.0
    assert ber[35] == pytest.approx(float(expected), rel=1e-6)


def test_a_wrong_sign_is_an_error_more_often_than_not():
    signs, values = prbs_rows()
    ber = bathtub.ber_curve(OFFSETS, values, -signs, 10.0, 0.0)
    assert ber[30] > 0.99


def test_ber_curve_rejects_no_noise():
    signs, values = prbs_rows()
    with pytest.raises(BathtubError):
        bathtub.ber_curve(OFFSETS, values, signs, 0.0, 0.3)


def test_opening_edges_on_either_side():
    # log10 of the curve is -30 at 10 ps and rises by 0.5 a ps, through -12 at -26 and 46 ps
    ber = 10.0 ** (-30 + 0.5 * np.abs(OFFSETS - 10.0))
    left, right = bathtub.opening(OFFSETS, ber, 30)
    assert left == pytest.approx(-26.0)
    assert right == pytest.approx(46.0)


def test_opening_fails_on_a_closed_or_unbounded_eye():
    with pytest.raises(BathtubError, match="centre"):
        bathtub.opening(OFFSETS, np.full(len(OFFSETS), 1e-6), 25)
    with pytest.raises(BathtubError, match="right"):
        bathtub.opening(OFFSETS, 10.0 ** (-30 + 0.5 * np.clip(10.0 - OFFSETS, 0, None)), 30)


def test_record_builds_the_eye_bench_with_its_recorder(monkeypatch, tmp_path):
    builds, runs = [], []
    monkeypatch.setattr(bathtub.model_eye, "build", lambda folder, recorder=None: builds.append(recorder) or "bench")
    monkeypatch.setattr(bathtub.model_eye, "run", lambda executable, params, folder, name, **plusargs:
                        runs.append((name, plusargs)) or {"integrator_mv": -3.25})
    path = bathtub.record(tmp_path / "slice_model.params", tmp_path, 17, bits=1000)
    assert builds == [(bathtub.COLUMNS, bathtub.STEP_PS)]
    assert [name for name, _ in runs] == ["settle", "record"]
    plusargs = runs[1][1]
    assert plusargs["record"] == path == tmp_path / bathtub.RECORD
    assert plusargs["start_ps"] == "8000" and plusargs["bits"] == 1064
    assert plusargs["integrator_mv"] == "-3.250000" and plusargs["trim"] == 17


def test_record_without_an_integrator_state_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bathtub.model_eye, "build", lambda folder, recorder=None: "bench")
    monkeypatch.setattr(bathtub.model_eye, "run", lambda *args, **plusargs: {"ofs_hi": 0.0})
    with pytest.raises(BathtubError, match="integrator"):
        bathtub.record(tmp_path / "slice_model.params", tmp_path, 17, bits=1000)

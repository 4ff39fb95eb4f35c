import re

import numpy as np
import pytest

from tools.prbs import bit_starts, nrz_corners, nrz_source, prbs7, write_nrz_source, write_pattern_source


def parse_pwl(text):
    numbers = [float(entry) for entry in re.sub(r"pwl\(|\)|\n\+", " ", text).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


# sequence properties

def test_period_is_127():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    first = bits[:127]
    assert all(first[shift:] + first[:shift] != first for shift in range(1, 127))


def test_balance_and_runs():
    bits = prbs7(127)
    assert sum(bits) == 64
    assert longest_run(bits + bits, 1) == 7
    assert longest_run(bits + bits, 0) == 6


def test_recurrence_of_x7_x6_1():
    bits = prbs7(400)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))


def test_seed_is_fixed_and_changes_phase():
    assert prbs7(50) == prbs7(50)
    assert prbs7(50, seed=0x01) != prbs7(50)
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


# pwl source

def test_levels_into_matched_load():
    bits = prbs7(40)
    source = nrz_source(40, 25.0)
    times, positive = parse_pwl(source.positive)
    _, negative = parse_pwl(source.negative)
    centres = np.array(source.starts) + 50e-12
    emf = np.interp(centres, times, positive) - np.interp(centres, times, negative)
    # 100 ohm of source and 100 ohm of load halve the open-circuit swing
    delivered = emf / 2
    assert delivered.max() - delivered.min() == pytest.approx(25e-3, rel=1e-6)
    assert np.all((emf > 0) == np.array(bits, dtype=bool))


def test_lead_in_and_bit_starts():
    source = nrz_source(20, 100.0)
    assert source.starts[0] == pytest.approx(2e-9)
    assert source.starts[7] - source.starts[6] == pytest.approx(100e-12)
    times, volts = parse_pwl(source.positive)
    assert np.all(np.interp(np.linspace(0, 2e-9, 50), times, volts) == 0)
    # the first edge leaves zero at the same slope as a full edge, reaching the level at its end
    slope = 2 * 0.05 / (25e-12 / 0.6)
    assert abs(np.interp(2.01e-9, times, volts)) == pytest.approx(slope * 10e-12, rel=1e-4)
    assert abs(np.interp(2e-9 + 25e-12 / 1.2, times, volts)) == pytest.approx(0.05, rel=1e-4)


def test_edge_time_and_centre():
    bits = [1, 0, 0, 1]
    times, volts = nrz_corners(bits, 200.0)
    level = 0.1
    for start in bit_starts(4)[1:4:2]:
        window = np.linspace(start - 40e-12, start + 40e-12, 80001)
        wave = np.abs(np.interp(window, times, volts))
        crossing = window[np.argmin(wave)]
        assert crossing == pytest.approx(start, abs=2e-15)

    # 20 to 80 % of the full swing on the falling edge of bit 1
    fall = bit_starts(4)[1]
    grid = np.linspace(fall - 30e-12, fall + 30e-12, 600001)
    wave = np.interp(grid, times, volts)
    t80 = grid[np.argmax(wave <= level - 0.2 * 2 * level)]
    t20 = grid[np.argmax(wave <= level - 0.8 * 2 * level)]
    assert t20 - t80 == pytest.approx(25e-12, rel=1e-3)


def test_only_corner_points():
    bits = [1, 1, 1, 0, 0, 1]
    times, _ = nrz_corners(bits, 25.0)
    transitions = 2
    assert len(times) == 2 + 1 + 2 * transitions + 1
    assert np.all(np.diff(times) > 0)


def test_include_file(tmp_path):
    path = tmp_path / "tia.inc"
    bits, starts = write_nrz_source(path, 30, 25.0, "tiap", "tian")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("vtiap tiap 0 pwl(0.0000000e+00 0.0000000e+00 2.0000000e-09")
    assert sum(line.startswith("v") for line in lines) == 2
    assert bits == prbs7(30)
    assert len(starts) == 30


def test_pattern_include_file(tmp_path):
    path = tmp_path / "pattern.inc"
    starts = write_pattern_source(path, [1, 1, 0, 1], 20.0, lead_in=1e-9)
    positive, negative = path.read_text().split("vtian")
    times, volts = parse_pwl(positive[positive.index("pwl"):].strip())
    assert max(volts) == pytest.approx(0.01) and min(volts) == pytest.approx(-0.01)
    assert sum(abs(later - earlier) > 0 for earlier, later in zip(volts, volts[1:])) == 1 + 2
    assert negative.startswith(" tian 0 pwl(")
    assert starts == pytest.approx([1e-9, 1.1e-9, 1.2e-9, 1.3e-9])


@pytest.mark.parametrize("bits", [[], [1, 2, 0]])
def test_bad_pattern_fails(tmp_path, bits):
    with pytest.raises(ValueError):
        write_pattern_source(tmp_path / "bad.inc", bits, 20.0)

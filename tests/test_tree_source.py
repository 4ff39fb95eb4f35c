import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from tools.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tree_source", ROOT / "benches" / "tree_source.py")
tree_source = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tree_source)


def sources(text):
    bodies, name = {}, None
    for line in text.splitlines():
        if line.startswith("v"):
            name, _, _, body = line.split(" ", 3)
            bodies[name] = body
        elif line.startswith("+") and name:
            bodies[name] += " " + line[1:]
    found = {}
    for name, body in bodies.items():
        numbers = [float(entry) for entry in re.sub(r"pwl\(|\)", " ", body).split()]
        found[name] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return found


def test_committed_include_equals_the_generator():
    assert (ROOT / "benches" / "tree_source.inc").read_text() == tree_source.include_text()


def test_streams_hold_every_fourth_serial_bit():
    serial = prbs7(4 * 20)
    for stream in range(4):
        assert tree_source.stream_bits(stream, 20) == serial[stream::4]
    with pytest.raises(ValueError):
        tree_source.stream_bits(4)


def test_levels_and_bit_timing():
    found = sources(tree_source.include_text(12))
    assert set(found) == {"vsckp", "vsckn", *(f"vs{n}{side}" for n in range(4) for side in "pn")}
    starts = np.array(tree_source.bit_starts(12))
    assert starts[0] == pytest.approx(0.4e-9)
    assert np.diff(starts) == pytest.approx(400e-12)
    for stream in range(4):
        times, positive = found[f"vs{stream}p"]
        _, negative = found[f"vs{stream}n"]
        middle = np.interp(starts + 200e-12, times, positive - negative)
        assert np.abs(middle) == pytest.approx(0.3)
        assert list((middle > 0).astype(int)) == tree_source.stream_bits(stream, 12)


def test_clock_rises_20_ps_ahead_of_each_bit():
    times, volts = sources(tree_source.include_text(12))["vsckp"]
    grid = np.arange(0.3e-9, 4.6e-9, 0.1e-12)
    wave = np.interp(grid, times, volts)
    rising = grid[1:][(wave[:-1] < 0) & (wave[1:] >= 0)]
    falling = grid[1:][(wave[:-1] > 0) & (wave[1:] <= 0)]
    assert rising[:9] == pytest.approx(0.78e-9 + 400e-12 * np.arange(9), abs=0.2e-12)
    assert falling[:10] == pytest.approx(0.58e-9 + 400e-12 * np.arange(10), abs=0.2e-12)

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import demux_source  # noqa: E402
from tools.prbs import prbs7  # noqa: E402


def points(text, source):
    body = re.search(rf"(?ms)^{source} .*?pwl\((.*?)\+ \)", text)[1]
    tokens = body.replace("+", " ").split()
    return [(int(time[:-1]), 1 if level == "{hs}" else -1) for time, level in zip(tokens[0::2], tokens[1::2])]


def decode(pairs, count):
    """Level of the source in the middle of each bit."""
    bits = []
    for index in range(count):
        middle = demux_source.FIRST_BIT_PS + index * demux_source.BIT_PS + demux_source.BIT_PS // 2
        level = [level for time, level in pairs if time <= middle][-1]
        bits.append(1 if level > 0 else 0)
    return bits


def test_committed_file_is_the_generator_output():
    assert demux_source.OUTPUT.read_text() == demux_source.text()


def test_source_carries_prbs7():
    pairs = points(demux_source.text(), "vdp")
    assert decode(pairs, demux_source.BITS) == prbs7(demux_source.BITS, demux_source.SEED)


def test_both_sides_share_the_points():
    text = demux_source.text()
    assert points(text, "vdp") == points(text, "vdn")
    assert re.search(r"(?m)^vdp sdp dcm ", text) and re.search(r"(?m)^vdn dcm sdn ", text)


def test_first_edge_is_centred_on_its_bit():
    # seven ones open the sequence from this seed, so bit 7 at 1200 ps is the first change
    pairs = points(demux_source.text(), "vdp")
    assert pairs[:3] == [(0, 1), (1179, 1), (1221, -1)]


def test_edges_last_42_ps():
    pairs = points(demux_source.text(), "vdp")
    edges = [(later[0] - earlier[0]) for earlier, later in zip(pairs[1:], pairs[2:]) if earlier[1] != later[1]]
    assert edges and set(edges) == {demux_source.EDGE_PS}


def test_other_seed_differs():
    assert demux_source.text(seed=0x7F) != demux_source.text()


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        demux_source.text(seed=0)

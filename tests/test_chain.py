import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
from tools.lanemeasure import MeasureError, Table  # noqa: E402
from tools.prbs import prbs7  # noqa: E402

PRBS = prbs7(127)
CASES = Path(__file__).resolve().parent / "cases"
STREAMS = [("gp", "gn"), ("rp", "rn")]
CLOCK = ("clkp", "clkn")

# synthetic sampler outputs on a 5 ps grid: the clock rises at 30 + 200k ps, both streams change 40 ps
# later, and after edge k the retimed stream holds source bit 2k - 1 + SHIFT and the other bit 2k + SHIFT
STEP_PS = 5
END_PS = 32000
FIRST_EDGE_PS = 30
CHANGE_PS = 40
SHIFT = 11
GRID = np.arange(0, END_PS + STEP_PS, STEP_PS) * 1e-12


def source_bit(position):
    return PRBS[position % 127]


def levels(boundaries_ps, values, ramp_ps):
    times, volts = [], []
    for start, stop, value in zip(boundaries_ps[:-1], boundaries_ps[1:], values):
        times += [start + ramp_ps / 2, stop - ramp_ps / 2]
        volts += [value, value]
    return np.interp(GRID, np.array(times) * 1e-12, volts)


def build(flip=(), invert=False, swing=0.2):
    columns = {"time": GRID}
    crossings = [FIRST_EDGE_PS + 100 * m for m in range(-1, END_PS // 100 + 2)]
    clock = levels(crossings, [swing if m % 2 == 0 else -swing for m in range(-1, len(crossings) - 2)], 20)
    columns["clkp"] = 1.6 + clock
    columns["clkn"] = 1.6 - clock / 2

    edges = [FIRST_EDGE_PS + CHANGE_PS + 200 * k for k in range(0, END_PS // 200 + 2)]
    for lane, (positive, negative) in enumerate(STREAMS):
        values = []
        for k in range(len(edges) - 1):
            position = 2 * k - 1 + lane + SHIFT
            bit = source_bit(position) ^ (position in flip) ^ invert
            values.append(0.12 if bit else -0.12)
        difference = levels(edges, values, 10)
        columns[positive] = 2.3 + difference / 2
        columns[negative] = 2.3 - difference / 2
    return columns


def table(columns):
    names = list(columns)
    return Table("synthetic", names, np.column_stack([columns[name] for name in names]))


def compare(columns, streams=STREAMS, settle_ns=1.0):
    return chain.compare_streams(table(columns), streams, CLOCK, 120.0, settle_ns)


# bit comparison

def test_known_streams():
    result = compare(build())
    assert result.bit_errors == 0
    assert result.bits_compared == 127
    # edges from 1.03 ns to 31.83 ns, read 120 ps later
    assert result.bits_sampled == 2 * 155
    assert result.inverted_errors > 100


def test_one_wrong_bit_counts():
    result = compare(build(flip={2 * 40 + SHIFT}))
    assert result.bit_errors == 1


def test_wrong_bits_in_either_stream():
    assert compare(build(flip={2 * 30 - 1 + SHIFT, 2 * 31 + SHIFT})).bit_errors == 2


def test_swapped_streams_fail():
    result = compare(build(), streams=list(reversed(STREAMS)))
    assert result.bit_errors > 20


def test_inverted_data_fails():
    result = compare(build(invert=True))
    assert result.bit_errors > 100
    assert result.inverted_errors == 0


def test_settle_time_drops_early_bits():
    early, late = compare(build(), settle_ns=1.0), compare(build(), settle_ns=11.0)
    assert early.bits_sampled - late.bits_sampled == 2 * 50


def test_too_few_bits_fail():
    with pytest.raises(MeasureError):
        compare(build(), settle_ns=31.0)


def test_no_clock_fails():
    columns = build()
    columns["clkp"] = columns["clkn"].copy()
    with pytest.raises(MeasureError):
        compare(columns)


def test_missing_stream_fails():
    columns = build()
    del columns["rn"]
    with pytest.raises(MeasureError):
        compare(columns)


@pytest.mark.parametrize("streams", [[("gp", "gn")], [("gp", "gn"), ("gp", "gn")]])
def test_stream_list_must_hold_two_distinct(streams):
    with pytest.raises(MeasureError):
        compare(build(), streams=streams)


# clock swing

def test_clock_swing_is_the_smaller_side():
    assert chain.clock_swing_mv(table(build()), CLOCK, 1.0) == pytest.approx(200.0, abs=0.5)
    assert chain.clock_swing_mv(table(build()), tuple(reversed(CLOCK)), 1.0) == pytest.approx(200.0, abs=0.5)
    assert chain.clock_swing_mv(table(build(swing=0.17)), CLOCK, 1.0) == pytest.approx(170.0, abs=0.5)


def test_clock_swing_without_samples_fails():
    with pytest.raises(MeasureError):
        chain.clock_swing_mv(table(build()), CLOCK, 40.0)


# hbt extremes

def hbt_table(first, second):
    """Two devices whose collector, base and emitter follow the given (c, b, e) lists over three samples."""
    columns = {"time": np.array([0.0, 1e-9, 2e-9])}
    for name, nodes in (("a", first), ("b", second)):
        for role, values in zip("cbe", nodes):
            columns[f"v({name}{role})"] = np.array(values, dtype=float)
    devices = [chain.op_extremes.Device(f"x{name}.xq", (f"{name}c", f"{name}b", f"{name}e")) for name in "ab"]
    return table(columns), devices


# device a: vce 1.2, 1.5, 1.0 with vbe 0.9 each; device b: vce 0.8, 1.7, 0.5, conducting only at the last
FIRST = ([2.2, 2.5, 2.0], [1.9, 1.9, 1.9], [1.0, 1.0, 1.0])
SECOND = ([1.8, 2.5, 1.7], [1.5, 1.1, 2.1], [1.0, 0.8, 1.2])


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_hbt_extremes_known(order):
    data, devices = hbt_table(*order)
    worst = chain.hbt_extremes(data, devices, 0.0)
    assert worst["vce_max"][0] == pytest.approx(1.7)
    assert worst["vce_min"][0] == pytest.approx(0.5)
    assert worst["vbc_max"][0] == pytest.approx(0.4)
    names = {name: device for name, (_, device) in worst.items()}
    assert names["vce_max"] == ("xb.xq" if order[0] is FIRST else "xa.xq")


def test_idle_device_not_in_vce_min():
    # device b never reaches vbe 0.7, so its vce of 0.2 does not count
    second = ([1.8, 2.5, 0.2], [1.5, 1.1, 0.6], [1.0, 0.8, 0.0])
    data, devices = hbt_table(FIRST, second)
    worst = chain.hbt_extremes(data, devices, 0.0)
    assert worst["vce_min"][0] == pytest.approx(1.0)
    assert worst["vce_min"][1] == "xa.xq"


def test_no_conducting_hbt_fails():
    idle = ([2.0, 2.0, 2.0], [1.0, 1.0, 1.0], [0.9, 0.9, 0.9])
    data, devices = hbt_table(idle, idle)
    with pytest.raises(MeasureError):
        chain.hbt_extremes(data, devices, 0.0)


def test_missing_node_fails():
    data, devices = hbt_table(FIRST, SECOND)
    devices.append(chain.op_extremes.Device("xc.xq", ("cc", "cb", "ce")))
    with pytest.raises(MeasureError):
        chain.hbt_extremes(data, devices, 0.0)


def test_hbt_devices_by_prefix():
    listing = CASES / "op_known" / "op_listing.txt"
    assert [device.name for device in chain.hbt_devices(listing, ("xa.",))] == ["xa.xq1", "xa.xq2"]
    with pytest.raises(MeasureError):
        chain.hbt_devices(listing, ("xrect.",))


# simulator log

RECOVERED = """Warning: singular matrix:  check node n.xafe.xchain.xterm.xrbot3.nr1#i1

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""

FAILED = """Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""


def test_recovered_operating_point_passes():
    assert chain.log_errors(RECOVERED) == []


def test_failed_operating_point_fails():
    assert len(chain.log_errors(FAILED)) == 2


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-09", "DC solution failed -",
                                  "Fatal error in ngspice"])
def test_other_failures_fail(line):
    assert chain.log_errors(RECOVERED + line + "\n") == [line]

import numpy as np
import pytest

from tools import prbs
from tools import treemeasure as tm

VDD = 1.2
SETTLE = 2e-9
PS = 1e-12
RAMP_PS = 20
STOP_PS = 26500

# the clock converter's input falls at 300 + 400 k ps and rises 200 ps later
CYCLES = 62
INPUT_FALL_PS = 300 + 400 * np.arange(CYCLES)

# converter delays in ps, alternating on the clock converter and one a data converter. The worst pair is a
# clock rise of 264 against a data rise of 290.
CLOCK_RISE_PS = (271, 273)
CLOCK_FALL_PS = (291, 293)
DATA_RISE_PS = (273, 274, 272, 275)
DATA_FALL_PS = (293, 292, 294, 291)
FAST_CLOCK_RISE_PS = 264
SLOW_DATA_RISE_PS = 290
SEEDS = (0x7F, 0x35, 0x5A, 0x13)

# tree clocks from the nominal ck25 edges (falling at 292, rising at 472 ps into the cycle)
CKB_PS = 30
CKFALL_PS = 350
CKRISE_PS = 150
DATA_CHAIN_PS = 370
HALFB_PS = 80
UPDATE_PS = 120

# rst_n rises 200 ps from the ck25 falls, so ck25 fall 5 releases the tree. Its reset ends 230 ps after
# ckb rise 6, and the other half of the reset pair moves 40 ps earlier.
RST_N_PS = 2390
RELEASING = 5
RELEASE_PS = 300 + 400 * 6 + 292 + CKB_PS + 230
RELEASE_SKEW_PS = 40

# words load midway between shift updates, from sample 10 after the releasing one, every 8 samples
FIRST_LOAD = RELEASING + tm.WORD_BOUNDARY
LOAD_PS = UPDATE_PS + 200
LOAD_JITTER_PS = 10
CK312_RISE_PS = 1630
Q_PS = 80

EXPECTED = {
    "c2c_mismatch_ps": SLOW_DATA_RISE_PS - FAST_CLOCK_RISE_PS,
    "release_setup_ps": 170,
    "release_hold_ps": 230,
    "tree_setup_ps": 120,
    "tree_hold_ps": 150,
    "divider_slack_ps": 120,
    "retime_setup_ps": 110,
    "retime_hold_ps": 160,
    "word_setup_ps": 130,
    "word_hold_ps": 140,
}


class Waves:
    """CMOS nodes and CML pairs as corner points, on one time grid at the end."""

    def __init__(self):
        self.columns = {}

    def steps(self, name, initial, changes, low=0.0, high=VDD):
        """A node that starts at initial (0 or 1) and goes to each new level at the centre of a ramp."""
        level = initial
        times, values = [0.0], [high if level else low]
        for moment, new in sorted(changes):
            if new == level:
                continue
            if moment - RAMP_PS / 2 <= times[-1]:
                raise ValueError(f"{name}: edges at {moment} ps overlap")
            times += [moment - RAMP_PS / 2, moment + RAMP_PS / 2]
            values += [high if level else low, high if new else low]
            level = new
        times.append(STOP_PS)
        values.append(values[-1])
        self.columns[name] = (np.array(times), np.array(values))

    def toggles(self, name, initial, moments):
        self.steps(name, initial, [(moment, (initial + 1 + index) % 2) for index, moment in enumerate(sorted(moments))])

    def pair(self, positive, negative, initial, changes):
        self.steps(positive, initial, changes, 2.2, 2.5)
        self.steps(negative, 1 - initial, [(moment, 1 - new) for moment, new in changes], 2.2, 2.5)

    def level(self, name, value):
        self.columns[name] = (np.array([0.0, STOP_PS]), np.array([value, value]))

    def table(self, leave_out=()):
        names = [name for name in self.columns if name not in leave_out]
        grid = np.unique(np.concatenate([self.columns[name][0] for name in names]))
        data = np.column_stack([grid * PS] + [np.interp(grid, *self.columns[name]) for name in names])
        return tm.Table("synthetic", ["time", *names], data)


def counted(moments, after, before):
    """Indices of the moments that the measurement counts, inside (after, before)."""
    moments = np.asarray(moments, dtype=float)
    return np.flatnonzero((moments > after) & (moments < before))


def design(worst_first=True):
    """A tree run with known edges; each figure's worst edge comes first or last among those measured."""
    waves = Waves()
    fall = INPUT_FALL_PS
    cycles = np.arange(CYCLES)

    def early_late(indices):
        return (indices[0], indices[-1]) if worst_first else (indices[-1], indices[0])

    # clock converter
    rise_delay = np.array([CLOCK_RISE_PS[k % 2] for k in cycles], dtype=float)
    fall_delay = np.array([CLOCK_FALL_PS[k % 2] for k in cycles], dtype=float)
    measured = np.flatnonzero(fall + 200 >= SETTLE / PS)
    rise_delay[measured[0] if worst_first else measured[-1]] = FAST_CLOCK_RISE_PS
    waves.pair("v(ckp)", "v(ckn)", 1, [(moment, 0) for moment in fall] + [(moment + 200, 1) for moment in fall])
    ck25_falls = fall + fall_delay
    waves.steps("v(ck25)", 1, [(moment, 0) for moment in ck25_falls] + [(moment, 1) for moment in fall + 200 + rise_delay])

    # data converters, bit k centred on the clock input's fall k
    streams = [np.array(prbs.prbs7(CYCLES + 8, seed)) for seed in SEEDS]
    data_delays = []
    for index, stream in enumerate(streams):
        bits = stream[8:]
        changes = np.flatnonzero(np.diff(bits))
        moments = fall[changes] + 200
        rising = bits[changes + 1] == 1
        delays = np.where(rising, DATA_RISE_PS[index], DATA_FALL_PS[index]).astype(float)
        slow = np.flatnonzero(rising & (moments >= SETTLE / PS))
        if worst_first and index == 0:
            delays[slow[0]] = SLOW_DATA_RISE_PS
        if not worst_first and index == 3:
            delays[slow[-1]] = SLOW_DATA_RISE_PS
        waves.pair(f"v(d{index}p)", f"v(d{index}n)", bits[0], list(zip(moments, bits[changes + 1])))
        waves.steps(f"v(dd{index})", bits[0], list(zip(moments + delays, bits[changes + 1])))
        after = moments >= SETTLE / PS
        data_delays.append(delays[after])
    every = np.concatenate(data_delays)

    # reset, released by the later half of the tree's pair
    waves.steps("v(rst_n)", 0, [(RST_N_PS, 1)])
    late, early = RELEASE_PS, RELEASE_PS - RELEASE_SKEW_PS
    rst0, rstb = (late, early) if worst_first else (early, late)
    waves.steps("v(xdeser.rst0)", 1, [(rst0, 0)])
    waves.steps("v(xdeser.xtree.rstb)", 0, [(rstb, 1)])
    running = RELEASE_PS + 800

    # tree clocks
    nominal_fall = fall + 292
    nominal_rise = fall + 472
    ckb = nominal_fall + CKB_PS
    waves.steps("v(xdeser.xtree.ckb)", 0, [(moment, 1) for moment in ckb] + [(moment + CKB_PS, 0) for moment in nominal_rise])
    ckfall = nominal_fall + CKFALL_PS
    waves.steps("v(xdeser.xtree.ckfall)", 0, [(moment, 1) for moment in ckfall]
                + [(moment, 0) for moment in nominal_rise + CKFALL_PS])
    ckrise = nominal_rise + CKRISE_PS
    waves.steps("v(xdeser.xtree.ckrise)", 1, [(moment, 0) for moment in nominal_fall + CKRISE_PS]
                + [(moment, 1) for moment in ckrise])
    released = np.flatnonzero(ckb > RELEASE_PS)
    waves.toggles("v(xdeser.xtree.halfb)", 1, ckb[released] + HALFB_PS)
    halfb = ckb[released[1::2]] + HALFB_PS

    # first flop
    # tree data follows dd0's nominal edges, 199 ps before the next sample edge on a rise and 179 ps on a
    # fall. One edge has a setup of 120 ps and one a hold of 150 ps.
    bits = streams[0][8:]
    changes = np.flatnonzero(np.diff(bits))
    rising = bits[changes + 1] == 1
    moments = (fall[changes] + 200 + np.where(rising, DATA_RISE_PS[0], DATA_FALL_PS[0]) + DATA_CHAIN_PS).astype(float)
    setup_edge, hold_edge = early_late(np.flatnonzero(moments > SETTLE / PS))
    moments[setup_edge] = ckfall[changes[setup_edge] + 1] - 120
    moments[hold_edge] = ckfall[changes[hold_edge]] + 150
    waves.steps("v(xdeser.xtree.data)", bits[0], list(zip(moments, bits[changes + 1])))

    # divider loops
    # xd0 settles 260 ps and the ring flops 500 and 450 ps before their clocks. The worst slack, 120 ps, is
    # on the first or the last of the three flops, and the other one has 180 ps.
    xd0 = ckb[released[1:]] - 260
    xr0 = halfb[1:] - 500
    xr2 = halfb[1:] - 450
    first = counted(xd0, running, ckb[-1])[0]
    last = counted(xr2, running, halfb[-1])[-1]
    xd0[first] = ckb[released[1:]][first] - (120 if worst_first else 180)
    xr2[last] = halfb[1:][last] - (180 if worst_first else 120)
    waves.toggles("v(xdeser.xtree.xd0.x)", 0, xd0)
    waves.toggles("v(xdeser.xtree.xr0.x)", 0, xr0)
    waves.toggles("v(xdeser.xtree.xr2.x)", 0, xr2)

    # retiming flop
    # ring1 moves 190 ps after every fourth ckrise. One edge has a setup of 110 ps and one a hold of 160 ps.
    ring = ckrise[8::4] + 190
    inside = counted(ring, running, ckrise[-1])
    setup_edge, hold_edge = early_late(inside)
    ring[setup_edge] += 100
    ring[hold_edge] -= 30
    waves.toggles("v(xdeser.xtree.ring1)", 0, ring)

    # shift register, shift i holding sample k - i after sample edge k
    register = streams[0]
    for index in range(tm.WORD_BITS):
        waves.steps(f"v(xdeser.xtree.shift{index})", register[7 - index],
                    [(ckfall[k] + UPDATE_PS, register[k + 8 - index]) for k in cycles])

    # word loads 200 +/- 10 ps after an update, one of them 130 ps after it and one 140 ps before the next
    samples = np.arange(FIRST_LOAD, CYCLES - 2, tm.WORD_BITS)
    jitter = np.array([LOAD_JITTER_PS * (-1) ** m for m in range(samples.size)], dtype=float)
    setup_load, hold_load = early_late(np.arange(samples.size))
    jitter[setup_load] = -70
    jitter[hold_load] = 60
    loads = ckfall[samples] + LOAD_PS + jitter
    waves.steps("v(xdeser.xtree.wordn)", 0, [(moment, 1) for moment in loads] + [(moment + 1600, 0) for moment in loads])
    ck312 = ckfall[samples] + LOAD_PS + CK312_RISE_PS
    waves.steps("v(ck312)", 1, [(moment + 30, 0) for moment in loads] + [(moment, 1) for moment in ck312])
    words = [register[k + 1:k + 9] for k in samples]
    if any(np.array_equal(earlier, later) for earlier, later in zip(words, words[1:])):
        raise ValueError("two words in a row are equal, so the word register has an edge missing")
    for index in range(tm.WORD_BITS):
        waves.steps(f"v(q{index})", 0, [(moment + Q_PS, word[index]) for moment, word in zip(loads, words)])

    waves.level("i(vvcc)", -12e-3)
    waves.level("i(vvdd)", -3.5e-3)
    waves.level("i(vvddt)", -2.1e-3)

    expected = dict(EXPECTED)
    expected.update({
        "c2c_delay_ps": float(np.mean(every)),
        "c2c_clock_rise_ps": float(np.mean(rise_delay[measured])),
        "c2c_clock_fall_ps": float(np.mean(fall_delay[fall >= SETTLE / PS])),
        "c2c_edges": every.size,
        "word_errors": 0,
        "words_checked": samples.size,
        "word_boundary": tm.WORD_BOUNDARY,
        "ck312_period_ps": 8 * 400,
        # the first word's q edges come before the first ck312 rise that is counted
        "q_setup_ps": CK312_RISE_PS - Q_PS - float(np.max(jitter[1:])),
        "q_hold_ps": 8 * 400 - CK312_RISE_PS + Q_PS + float(np.min(jitter[1:])),
        "icc_ma": 12.0,
        "idd_ma": 3.5,
        "iddt_ma": 2.1,
    })
    return waves, expected


@pytest.fixture(scope="module", params=["worst_first", "worst_last"])
def run(request):
    waves, expected = design(request.param == "worst_first")
    return tm.measure(waves.table(), VDD, SETTLE), expected


def check(figures, expected, names, tolerance=0.5):
    for name in names:
        assert figures[name] == pytest.approx(expected[name], abs=tolerance), name


# known answers, each worst edge first and last

def test_converter_matching(run):
    """Data converters against the clock converter's fastest and slowest edge of the same direction.

    Mutants: c2c_first_clock_edge, c2c_other_direction.
    """
    figures, expected = run
    check(figures, expected, ["c2c_mismatch_ps", "c2c_delay_ps", "c2c_clock_rise_ps", "c2c_clock_fall_ps", "c2c_edges"])


def test_release_margins(run):
    """Release at the later of rst0 falling and rstb rising, against the divider's rising ckb edges.

    Mutants: release_first_of_pair, release_from_rst_n, margins_swapped, divider_clock_both_edges.
    """
    figures, expected = run
    check(figures, expected, ["release_setup_ps", "release_hold_ps"])


def test_first_flop_margins(run):
    """Mutants: margins_swapped, margins_first_event, margins_last_event, sample_clock_both_edges."""
    figures, expected = run
    check(figures, expected, ["tree_setup_ps", "tree_hold_ps"])


def test_divider_slack(run):
    """Least slack over the three divider flops, the worst on the first flop or the last.

    Mutants: divider_slack_last_flop, divider_clock_both_edges, margins_first_event, margins_last_event.
    """
    figures, expected = run
    check(figures, expected, ["divider_slack_ps"])


def test_retime_margins(run):
    """Mutants: margins_swapped, margins_first_event, margins_last_event."""
    figures, expected = run
    check(figures, expected, ["retime_setup_ps", "retime_hold_ps"])


def test_word_margins(run):
    """Mutants: word_margins_swapped, word_margins_first_load."""
    figures, expected = run
    check(figures, expected, ["word_setup_ps", "word_hold_ps"])


def test_words_and_word_clock(run):
    figures, expected = run
    check(figures, expected, ["word_errors", "words_checked", "word_boundary", "ck312_period_ps", "q_setup_ps",
                              "q_hold_ps"])


def test_supplies(run):
    figures, expected = run
    check(figures, expected, ["icc_ma", "idd_ma", "iddt_ma"], tolerance=1e-6)


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    from benches import tree_post

    waves, expected = design(worst_first=False)
    table = waves.table()
    np.savetxt(tmp_path / "tree.dat", table.data, header=" ".join(table.names), comments="", fmt="%.9e")
    (tmp_path / "run.log").write_text("Circuit: cmos deserializer bench\nNo. of Data Rows : 1745\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDD))
    assert tree_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(expected)
    check({name: float(value) for name, value in printed.items()}, expected, expected)


# missing and garbled inputs

@pytest.mark.parametrize("name", ["v(xdeser.xtree.rstb)", "v(dd2)", "v(q5)", "v(xdeser.xtree.xr0.x)"])
def test_missing_node_fails(name):
    waves, _ = design()
    with pytest.raises(tm.MeasureError):
        tm.measure(waves.table(leave_out=[name]), VDD, SETTLE)


def test_reset_released_twice_fails():
    waves, _ = design()
    waves.steps("v(xdeser.rst0)", 1, [(RELEASE_PS, 0), (RELEASE_PS + 2000, 1), (RELEASE_PS + 2400, 0)])
    with pytest.raises(tm.MeasureError, match="released exactly once"):
        tm.measure(waves.table(), VDD, SETTLE)


def test_converter_that_stops_fails():
    waves, _ = design()
    times, values = waves.columns["v(dd1)"]
    held = times > 12000
    waves.columns["v(dd1)"] = (times, np.where(held, values[~held][-1], values))
    with pytest.raises(tm.MeasureError, match="dd1"):
        tm.measure(waves.table(), VDD, SETTLE)

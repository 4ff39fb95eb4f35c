from pathlib import Path

import numpy as np
import pytest

from benches import tree_release_sweep as sweep
from tools.treemeasure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 400e-12
VDD = 1.14


def ck25_falls():
    return 1e-9 + PERIOD * np.arange(30)


def trees(skews, late=None, rst_n=2.3e-9):
    """Edges of four trees released together, each moved by its own skew; tree late starts one edge late."""
    clock_falls = ck25_falls()
    released = clock_falls[clock_falls > rst_n][2]
    releases, dividers, word_rises, word_falls = [], [], [], []
    for index, skew in enumerate(skews):
        shift = PERIOD if index == late else 0.0
        releases.append([released + 150e-12 + skew + shift])
        dividers.append(clock_falls + 40e-12 + skew)
        word_rises.append(released + 1.5e-9 + skew + shift + 8 * PERIOD * np.arange(2))
        word_falls.append(word_rises[-1] + 4 * PERIOD)
    return rst_n, clock_falls, releases, dividers, word_rises, word_falls


# alignment

def test_aligned_trees_give_their_skew():
    result = sweep.align(*trees([0.0, 12e-12, 5e-12, 20e-12]))
    assert result.failures == []
    assert result.spread == pytest.approx(20e-12)
    assert result.divider_spread == pytest.approx(20e-12)
    assert result.release_setup == pytest.approx(PERIOD - 150e-12 + 40e-12)
    assert result.edge == 4
    assert result.lead == pytest.approx(2.6e-9 - 2.3e-9)


@pytest.mark.parametrize("late", [0, 3])
def test_tree_one_edge_late_fails_in_either_place(late):
    result = sweep.align(*trees([0.0, 3e-12, 6e-12, 9e-12], late=late))
    assert any(f"tree {late}" in failure for failure in result.failures)
    assert result.spread == pytest.approx(PERIOD + (9e-12 if late == 3 else 0.0) - (3e-12 if late == 0 else 0.0))


def test_releasing_edge_moves_with_rst_n():
    early = sweep.align(*trees([0.0] * 4, rst_n=2.3e-9))
    late = sweep.align(*trees([0.0] * 4, rst_n=2.3e-9 + PERIOD))
    assert (early.edge, late.edge) == (4, 4)
    edges = list(trees([0.0] * 4, rst_n=2.3e-9))
    edges[0] -= PERIOD
    result = sweep.align(*edges)
    assert result.edge == 5
    assert result.lead == pytest.approx(2.6e-9 - 1.9e-9 - PERIOD)


def test_wrong_divide_ratio_fails():
    edges = trees([0.0] * 4)
    edges[5][2] = edges[4][2] + 5 * PERIOD
    result = sweep.align(*edges)
    assert any("tree 2: ck312 high for 2000 ps" in failure for failure in result.failures)


def test_word_load_one_edge_late_fails():
    edges = trees([0.0, 2e-12, 4e-12, 6e-12])
    edges[5][1] = edges[5][1] + PERIOD
    result = sweep.align(*edges)
    assert any("tree 1: first ck312 fall" in failure for failure in result.failures)
    assert result.spread == pytest.approx(PERIOD + 2e-12)


def test_word_clock_running_in_reset_fails():
    edges = trees([0.0] * 4)
    edges[4][1] = np.concatenate([[edges[2][1][0] - 1e-9], edges[4][1]])
    result = sweep.align(*edges)
    assert any("tree 1" in failure and "reset" in failure for failure in result.failures)


@pytest.mark.parametrize("garble", ["no release", "two releases", "early release", "no fall", "no divider"])
def test_missing_edges_fail(garble):
    rst_n, clock_falls, releases, dividers, word_rises, word_falls = trees([0.0] * 4)
    if garble == "no release":
        releases[1] = []
    elif garble == "two releases":
        releases[1] = [releases[1][0], releases[1][0] + 1e-9]
    elif garble == "early release":
        releases[1] = [rst_n - 100e-12]
    elif garble == "no fall":
        word_falls[3] = word_falls[3][word_falls[3] < word_rises[3][0]]
    else:
        dividers[0] = dividers[0][dividers[0] < releases[0][0]]
    with pytest.raises(MeasureError):
        sweep.align(rst_n, clock_falls, releases, dividers, word_rises, word_falls)


def test_unequal_tree_lists_fail():
    edges = list(trees([0.0] * 4))
    edges[5] = edges[5][:3]
    with pytest.raises(MeasureError):
        sweep.align(*edges)


# one run's folder

def square(period, delay, edge=20e-12):
    def wave(time):
        phase = np.mod(time - delay + edge / 2, period)
        return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))
    return wave


def step(moment, rising=True, edge=20e-12):
    def wave(time):
        up = VDD * np.clip((time - moment + edge / 2) / edge, 0, 1)
        return up if rising else VDD - up
    return wave


def write_run(folder, skews, log="sweep_clean.log"):
    time = np.arange(0, 10e-9, 2e-12)
    falls = ck25_falls()
    columns = {"v(rst_n)": step(2.3e-9)(time), "v(ck25)": square(PERIOD, falls[0] - PERIOD / 2)(time)}
    released = falls[falls > 2.3e-9][2]
    for index, skew in enumerate(skews):
        columns[f"v(rst{index})"] = step(released + 150e-12 + skew, rising=False)(time)
        columns[f"v(xtree{index}.ckb)"] = square(PERIOD, falls[0] + 40e-12)(time)
        # ck312 low in reset, then high for four and low for four ck25 periods
        start = released + 1.5e-9 + skew
        word = square(8 * PERIOD, start)(time)
        columns[f"v(ck312_{index})"] = np.where(time > start - 2 * PERIOD, word, 0.0)
    names = ["time", *columns]
    np.savetxt(folder / "sweep.dat", np.column_stack([time, *columns.values()]), header=" ".join(names), comments="")
    (folder / "sweep.log").write_text((CASES / log).read_text())


def test_run_folder_measured(tmp_path):
    write_run(tmp_path, [0.0, 7e-12, 14e-12, 3e-12])
    result = sweep.measure(tmp_path, VDD)
    assert result.failures == []
    assert result.spread == pytest.approx(14e-12, abs=1e-12)
    assert result.edge == 4
    assert result.clock_high == pytest.approx(PERIOD / 2, abs=1e-12)


@pytest.mark.parametrize("log", ["sweep_timestep.log", "sweep_stepping_failed.log"])
def test_failed_simulation_fails(tmp_path, log):
    write_run(tmp_path, [0.0] * 4, log)
    with pytest.raises(MeasureError):
        sweep.measure(tmp_path, VDD)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, [0.0] * 4)
    text = (tmp_path / "sweep.dat").read_text().replace("v(ck312_2)", "v(ck312_9)", 1)
    (tmp_path / "sweep.dat").write_text(text)
    with pytest.raises(MeasureError):
        sweep.measure(tmp_path, VDD)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "sweep.log").write_text((CASES / "sweep_clean.log").read_text())
    (tmp_path / "sweep.dat").write_text((CASES / "garbled_number.dat").read_text())
    with pytest.raises(MeasureError):
        sweep.measure(tmp_path, VDD)


# records and summary

def test_failed_run_is_printed_and_counted():
    good = sweep.Run("ss_hot", 0, 1, 2.1e-9, sweep.align(*trees([0.0, 9e-12, 2e-12, 4e-12])))
    split = sweep.Run("ss_hot", 1, 2, 2.11e-9, sweep.align(*trees([0.0] * 4, late=2)))
    broken = sweep.Run("ss_hot", 2, 3, 2.12e-9, error="ngspice exit 1")
    assert good.passed and not split.passed and not broken.passed
    assert broken.line().endswith("FAIL, no result: ngspice exit 1")
    assert "FAIL" in split.line() and "tree 2" in split.line()
    text, clean = sweep.summary("ss_hot", [good, split, broken])
    assert not clean
    assert text.startswith("ss_hot: 1 of 3 releases pass")
    assert "at most 400.0 ps" in text
    assert sweep.summary("ss_hot", [good])[1]


def test_run_without_ngspice_result_is_a_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep, "FOLDER", tmp_path)
    monkeypatch.setattr(sweep, "corner_settings", lambda name: {"params": {"vddl": VDD}})
    monkeypatch.setattr(sweep, "deck", lambda *args: "")
    monkeypatch.setattr(sweep, "spiceinit", lambda: "")

    class Done:
        returncode = 1

    monkeypatch.setattr(sweep.subprocess, "run", lambda *args, **kwargs: Done())
    record = sweep.run("ss_hot", 3)
    assert not record.passed
    assert "ngspice exit 1" in record.error
    assert record.seed == 4
    assert record.release == pytest.approx(2.13e-9)


# deck

def test_header_reads_the_locked_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = sweep.header(sweep.corner_settings("ss_hot"), 7, "reltol=1e-4")
    for line in ["cornerMOSlv.lib mos_ss_mismatch", "cornerHBT.lib hbt_wcs_mismatch", "cornerRES.lib res_wcs_mismatch",
                 ".option seed=7 reltol=1e-4", ".temp 95", ".param vdd=2.375", ".param vddl=1.14"]:
        assert line in text
    cold = sweep.header(sweep.corner_settings("ff_cold"), 1)
    assert "mos_ff_mismatch" in cold and "cap_bcs_mismatch" in cold and ".temp -20" in cold


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        sweep.corner_settings("nocorner")


def test_deck_holds_four_trees_and_the_tree_bench_shunt(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = sweep.deck(sweep.corner_settings("ss_cold"), 5, 2.3e-9)
    lines = text.splitlines()
    assert lines[0].startswith("release sweep")
    assert sum(line.split()[-1:] == ["tree8"] for line in lines) == 4
    assert sum(line.split()[-1:] == ["tree_rst"] for line in lines) == 1
    assert sum(line.split()[-1:] == ["c2c"] for line in lines) == 4
    assert sum(line.split()[-1:] == ["c2c_ck"] for line in lines) == 1
    assert any(line.startswith("xcvk ") and line.endswith(" c2c_ck") for line in lines)
    assert ".option rshunt=1e9 noopiter" in lines
    assert "vrst srst 0 pwl(0 0 2280.0p 0 2320.0p {vddl})" in lines
    assert "temper" not in text and "{vdd}" in text


def test_trees_and_flops_power_up_in_the_transient(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    lines = sweep.deck(sweep.corner_settings("ss_hot"), 5, 2.3e-9).splitlines()
    assert "vvddt vddt 0 pwl(0 0 100p {vddl})" in lines
    assert "vvrtl vrtl 0 pwl(0 0 100p {vddl})" in lines
    assert "vvdd vdd 0 {vddl}" in lines
    trees = [line for line in lines if line.split()[-1:] in (["tree8"], ["tree_rst"])]
    assert len(trees) == 5 and all(line.split()[-3:-1] == ["vddt", "0"] for line in trees)
    flops = [line for line in lines if line.split()[-1:] == ["sg13g2_dfrbp_1"]]
    assert len(flops) == 32 and all(line.split()[-4:-1] == ["vrtl", "vrtl", "0"] for line in flops)
    # the converters keep the supplies of the operating point
    converters = [line for line in lines if line.split()[-1:] in (["c2c"], ["c2c_ck"])]
    assert len(converters) == 5 and all(line.split()[-4:-1] == ["vcc", "vdd", "0"] for line in converters)


DRIVERS = """rsckp sckp bckp 50
rsckn sckn bckn 50
xdrvk bckp bckn trk hld ckp ckn vbn vcc 0 cml_latch units=16
rs0p s0p b0p 50
rs0n s0n b0n 50
xdrv0 b0p b0n trk hld d0p d0n vbn vcc 0 cml_latch units=8
rs1p s1p b1p 50
rs1n s1n b1n 50
xdrv1 b1p b1n trk hld d1p d1n vbn vcc 0 cml_latch units=8
rs2p s2p b2p 50
rs2n s2n b2n 50
xdrv2 b2p b2n trk hld d2p d2n vbn vcc 0 cml_latch units=8
rs3p s3p b3p 50
rs3n s3n b3n 50
xdrv3 b3p b3n trk hld d3p d3n vbn vcc 0 cml_latch units=8
cwckp ckp 0 10f
cwckn ckn 0 10f
cwd0p d0p 0 10f
cwd0n d0n 0 10f
cwd1p d1p 0 10f
cwd1n d1n 0 10f
cwd2p d2p 0 10f
cwd2n d2n 0 10f
cwd3p d3p 0 10f
cwd3n d3n 0 10f"""


def test_deck_drives_the_clock_and_each_stream_through_a_latch(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    assert sweep.drivers() == DRIVERS
    text = sweep.deck(sweep.corner_settings("ss_cold"), 5, 2.3e-9)
    assert f"vhld hld 0 {{vdd-1.15}}\n{DRIVERS}\n\n* release\n" in text
    assert sum(line.startswith("xdrv") for line in text.splitlines()) == 5


# clock duty

def test_clock_high_phase_known():
    rises = 2.05e-9 + PERIOD * np.arange(10)
    assert sweep.clock_high(rises, rises + 260e-12) == pytest.approx(260e-12)
    assert sweep.clock_high(rises, rises + 150e-12) == pytest.approx(150e-12)
    assert sweep.clock_high(rises, np.concatenate([rises[:1] - 100e-12, rises + 260e-12])) == pytest.approx(260e-12)


@pytest.mark.parametrize("garble", ["no falls", "stuck high", "too short"])
def test_clock_without_cycles_fails(garble):
    rises = 2.05e-9 + PERIOD * np.arange(10)
    falls = rises + 200e-12
    if garble == "no falls":
        falls = falls[:0]
    elif garble == "stuck high":
        falls = falls[[0, 5]]
    else:
        rises, falls = rises[:2], falls[:2]
    with pytest.raises(MeasureError):
        sweep.clock_high(rises, falls)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from logic import CaseError, parse_run  # noqa: E402
from search_table import BenchError  # noqa: E402

WAIT, RUN, FAIL, LIT_CHECK = 6, 7, 8, 2


# Icarus benches

def test_reset_test_of_rx_ctrl(tmp_path):
    assert logic.reset_test(tmp_path) == {"reset_unknown_bits": 0, "reset_bits_checked": 89}


def test_reset_test_counts_unknown_and_floating_bits(tmp_path):
    sources = [ROOT / "tests/cases/logic_reset_unknown.sv"]
    assert logic.reset_test(tmp_path, sources)["reset_unknown_bits"] == 80


def test_latency_of_both_word_positions(tmp_path):
    figures = logic.latency_test(tmp_path)
    assert figures["rtl_latency_first_ns"] == pytest.approx(6.4)
    assert figures["rtl_latency_second_ns"] == pytest.approx(3.2)
    assert figures["rtl_latency_ns"] == pytest.approx(6.4)


# run output

FINALS = {"final_state": WAIT, "final_cause": 0, "final_trim_done": 1, "final_lit": 0, "final_signal": 0,
          "final_pending": 0, "final_locked": 0, "final_code": 32, "final_trim": 32, "final_edge_hi": 30,
          "final_edge_lo": 35, "final_errors": 0, "final_integrator_mv": -12.5, "final_ofs_hi": 0,
          "final_ofs_lo": 0, "squelch_words": 0, "valid_words": 0, "pair_phase": 0}


def run_text(states, **finals):
    """Simulator output with a state trace of (time_us, state, cause, reg) and the final figures."""
    lines = [f"trace {time_us:.3f} state {state} cause {cause} trim {reg} reg {reg} lit 0 pending 0 edges 30 35"
             for time_us, state, cause, reg in states]
    values = dict(FINALS, final_state=states[-1][1])
    values.update(finals)
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def make_run(states, **finals):
    return parse_run("made", run_text(states, **finals))


DARK = [(0.0, 0, 0, 32), (0.1, 1, 0, 32), (10.0, 2, 0, 32), (30.0, 3, 0, 32), (50.0, 4, 0, 32), (70.0, 5, 0, 32),
        (75.0, WAIT, 0, 32)]


def test_parse_run_reads_trace_and_figures():
    run = make_run(DARK)
    assert [entry["state"] for entry in run.states] == [0, 1, 2, 3, 4, 5, WAIT]
    assert run.first(WAIT) == 75.0
    assert run.state_at(60.0)["state"] == 4
    assert run["final_integrator_mv"] == -12.5


def test_parse_run_reads_codes_and_flags():
    text = run_text(DARK).replace("trace 30.000", "trace 29.500 code 16 flags 1 0\ntrace 30.000")
    text = text.replace("trace 50.000", "trace 51.250 code 34 flags 0 1\ntrace 50.000")
    assert make_run(DARK).codes == []
    assert parse_run("codes", text).codes == [(29.5, 16, 1, 0), (51.25, 34, 0, 1)]


@pytest.mark.parametrize("line", ["trace 29.500 code 16 flags 1", "trace 29.500 code 16 flags 2 0",
                                  "trace 29.500 code x flags 1 0"])
def test_parse_run_refuses_a_garbled_code_line(line):
    text = run_text(DARK).replace("trace 30.000", f"{line}\ntrace 30.000")
    with pytest.raises(BenchError):
        parse_run("garbled", text)


def test_parse_run_refuses_a_missing_figure():
    text = run_text(DARK).replace("final_locked = 0\n", "")
    with pytest.raises(BenchError):
        parse_run("missing", text)


def test_parse_run_refuses_a_garbled_trace():
    text = run_text(DARK).replace("trace 30.000 state 3", "trace 30.000 stat 3")
    with pytest.raises(BenchError):
        parse_run("garbled", text)


def test_parse_run_refuses_a_trace_that_disagrees_with_the_status():
    with pytest.raises(BenchError):
        parse_run("disagree", run_text(DARK, final_state=FAIL))


def test_parse_run_refuses_an_empty_trace():
    text = "\n".join(f"{name} = {value}" for name, value in FINALS.items())
    with pytest.raises(BenchError):
        parse_run("empty", text)


# judges

def test_dark_trim_passes():
    assert "code 32" in logic.judge_dark_trim(make_run(DARK))


@pytest.mark.parametrize("finals", [
    {"final_code": 33},
    {"final_edge_lo": 64},
    {"final_edge_hi": 0},
    {"final_edge_hi": 35, "final_edge_lo": 30},
    {"final_lit": 1},
    {"final_trim_done": 0},
    {"final_ofs_lo": 1},
])
def test_dark_trim_failures(finals):
    with pytest.raises(CaseError):
        logic.judge_dark_trim(make_run(DARK, **finals))


@pytest.mark.parametrize("hi, lo, code", [(62, 64, 63), (58, 64, 61), (0, 2, 0), (0, 6, 2)])
def test_dark_trim_of_a_window_cut_by_the_range(hi, lo, code):
    run = make_run(DARK, final_edge_hi=hi, final_edge_lo=lo, final_code=code)
    assert f"code {code}" in logic.judge_dark_trim(run)


@pytest.mark.parametrize("hi, lo, code", [(62, 64, 62), (63, 64, 63), (57, 64, 60), (0, 1, 0), (0, 7, 3),
                                          (0, 4, 2)])
def test_dark_trim_of_a_cut_window_failures(hi, lo, code):
    with pytest.raises(CaseError):
        logic.judge_dark_trim(make_run(DARK, final_edge_hi=hi, final_edge_lo=lo, final_code=code))


def test_dark_trim_failure_in_fail_state():
    with pytest.raises(CaseError):
        logic.judge_dark_trim(make_run(DARK[:-1] + [(75.0, FAIL, 8, 32)], final_cause=8))


def test_calibration_failure_is_judged():
    run = make_run(DARK[:4] + [(40.0, FAIL, 7, 32)], final_cause=7)
    assert "hi_edge at 40.0 us" in logic.judge_calibration_fails(run)
    with pytest.raises(CaseError):
        logic.judge_calibration_fails(make_run(DARK[:4] + [(40.0, FAIL, 2, 32)], final_cause=2))
    with pytest.raises(CaseError):
        logic.judge_calibration_fails(make_run(DARK))


def lit_run(final_code, dark_search=True):
    states = [(0.1, 1, 0, 32), (10.0, LIT_CHECK, 0, 32), (20.0, 3, 0, 32), (60.0, 5, 0, 30), (62.0, WAIT, 0, 30),
              (62.1, RUN, 0, 30)]
    if dark_search:
        states += [(200.3, LIT_CHECK, 0, 30), (210.0, 3, 0, 30), (230.0, 5, 0, final_code),
                   (240.0, WAIT, 0, final_code)]
    else:
        states += [(200.3, WAIT, 0, 30)]
    states += [(303.0, RUN, 0, final_code)]
    return make_run(states, final_code=final_code)


@pytest.mark.parametrize("final_code, dark_code", [(20, 21), (21, 20), (20, 20)])
def test_lit_bringup_within_one_code(final_code, dark_code):
    assert logic.judge_lit_bringup(lit_run(final_code), dark_code, 200, 300)


@pytest.mark.parametrize("final_code, dark_code", [(20, 22), (22, 20)])
def test_lit_bringup_two_codes_off_fails(final_code, dark_code):
    with pytest.raises(CaseError):
        logic.judge_lit_bringup(lit_run(final_code), dark_code, 200, 300)


def test_lit_bringup_without_the_dark_search_fails():
    with pytest.raises(CaseError):
        logic.judge_lit_bringup(lit_run(30, dark_search=False), 30, 200, 300)


def test_lit_bringup_without_data_fails():
    run = lit_run(20)
    run.states = [entry for entry in run.states if not (entry["state"] == RUN and entry["time_us"] < 200)]
    with pytest.raises(CaseError):
        logic.judge_lit_bringup(run, 20, 200, 300)


def squelch_run(second_code=32, **finals):
    states = DARK + [(121.0, RUN, 0, 32), (160.3, WAIT, 0, 32), (203.0, RUN, 0, second_code)]
    return make_run(states, **dict({"final_locked": 1}, **finals))


def test_squelch_keeps_the_code():
    assert "code 32 kept" in logic.judge_squelch(squelch_run(), 120, 160, 200)


@pytest.mark.parametrize("run", [
    squelch_run(second_code=33),
    squelch_run(squelch_words=3),
    squelch_run(final_errors=1),
    squelch_run(final_locked=0),
])
def test_squelch_failures(run):
    with pytest.raises(CaseError):
        logic.judge_squelch(run, 120, 160, 200)


def checker_runs(skip=None, errors_at=None):
    runs = []
    for rotation in range(32):
        for phase in (0, 1):
            if (rotation, phase) == skip:
                phase = 1 - phase
            errors = 5 if (rotation, phase) == errors_at else 0
            run = make_run([(0.1, 1, 0, 32), (1.0, RUN, 0, 32)], final_locked=1, final_errors=errors,
                           pair_phase=phase)
            runs.append((run, rotation))
    return runs


def test_checker_all_positions():
    assert "all 64" in logic.judge_checker(checker_runs())


def test_checker_missing_position_fails():
    with pytest.raises(CaseError, match="63 of 64"):
        logic.judge_checker(checker_runs(skip=(9, 0)))


def test_checker_errors_fail():
    with pytest.raises(CaseError):
        logic.judge_checker(checker_runs(errors_at=(3, 1)))


@pytest.mark.parametrize("errors, passes", [(1, True), (0, False), (3, False)])
def test_injected_error_counted_once(errors, passes):
    run = make_run([(0.1, 1, 0, 32), (1.0, RUN, 0, 32)], final_locked=1, final_errors=errors)
    if passes:
        assert logic.judge_injected(run)
    else:
        with pytest.raises(CaseError):
            logic.judge_injected(run)


def test_timeout_cause():
    run = make_run(DARK[:3] + [(16.0, FAIL, 2, 32)], final_cause=2)
    assert "lit_timeout at 16.0 us" == logic.judge_timeout(run, "lit_timeout")
    with pytest.raises(CaseError):
        logic.judge_timeout(run, "signal_timeout")


def test_noisy_dark_needs_one_toggling_code():
    text = run_text(DARK).replace("trace 30.000", "trace 20.000 toggles 1\ntrace 30.000")
    assert "one code" in logic.judge_noisy_dark(parse_run("noisy", text))
    with pytest.raises(CaseError):
        logic.judge_noisy_dark(make_run(DARK))


# parameter file

def test_dac_table(tmp_path):
    codes = [round(0.4 * (code - 32), 3) for code in range(64)]
    (tmp_path / "good.txt").write_text("loop_cap_pf 4.0\ndac_mv 64 " + " ".join(map(str, codes)) + "\n")
    assert logic.dac_table(tmp_path / "good.txt")[3] == pytest.approx(-11.6)
    (tmp_path / "short.txt").write_text("dac_mv 64 " + " ".join(map(str, codes[:63])) + "\n")
    with pytest.raises(BenchError):
        logic.dac_table(tmp_path / "short.txt")
    (tmp_path / "none.txt").write_text("loop_cap_pf 4.0\n")
    with pytest.raises(BenchError):
        logic.dac_table(tmp_path / "none.txt")


# rtl parameter

SEQUENCER_CASE = ROOT / "tests/cases/logic_sequencer_window.sv"


def test_window_max_is_the_sequencer_parameter():
    assert logic.rtl_parameter("WINDOW_MAX") == 6
    assert logic.WINDOW_MAX == 6
    assert logic.rtl_parameter("WATCH_WORDS") == 32


def test_rtl_parameter_of_a_known_source():
    assert logic.rtl_parameter("WINDOW_MAX", SEQUENCER_CASE) == 9
    assert logic.rtl_parameter("WATCH_WORDS", SEQUENCER_CASE) == 32


@pytest.mark.parametrize("old, new", [
    ("  parameter int WINDOW_MAX  = 9  // widest dark window\n", ""),
    ("WINDOW_MAX  = 9", "WINDOW_MAX  = 4'd9"),
    ("WINDOW_MAX  = 9", "WINDOW_MAX  = nine"),
    ("WINDOW_MAX  = 9", "WINDOW_MAX"),
    ("  parameter int WATCH_WORDS = 32,", "  parameter int WATCH_WORDS = 32, WINDOW_MAX = 9,"),
])
def test_rtl_parameter_missing_garbled_or_twice_fails(tmp_path, old, new):
    text = SEQUENCER_CASE.read_text()
    assert old in text
    (tmp_path / "rx_sequencer.sv").write_text(text.replace(old, new))
    with pytest.raises(BenchError, match="WINDOW_MAX"):
        logic.rtl_parameter("WINDOW_MAX", tmp_path / "rx_sequencer.sv")


def test_rtl_parameter_of_an_absent_source_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.rtl_parameter("WINDOW_MAX", tmp_path / "absent.sv")

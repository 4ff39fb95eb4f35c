#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from search_table import CAUSES, BenchError, compile_icarus, parse_figures, rtl_sources, run_vvp  # noqa: E402

STATES = {0: "idle", 1: "bias", 2: "lit_check", 3: "search_hi", 4: "search_lo", 5: "track", 6: "wait", 7: "run",
          8: "fail"}
WAIT, RUN, FAIL = 6, 7, 8

FINALS = ["final_state", "final_cause", "final_trim_done", "final_lit", "final_signal", "final_pending",
          "final_locked", "final_code", "final_trim", "final_edge_hi", "final_edge_lo", "final_errors",
          "final_integrator_mv", "final_ofs_hi", "final_ofs_lo", "squelch_words", "valid_words", "pair_phase"]

SEQUENCER = ROOT / "rtl/rx_sequencer.sv"

# Verilator starts every variable at zero, so without the initial edges rx_ctrl's asynchronous clears
# would never fire.
VERILATOR_FLAGS = ["--binary", "--timing", "--x-initial-edge", "--build-jobs", "2", "-Wno-fatal", "-Wno-lint",
                   "-Wno-style", "--timescale", "1ps/1fs"]

# stimulus of the cases
LIT_SMALL_MVPPD = 25.0
LIT_LARGE_MVPPD = 800.0
LIT_SMALL_CHAIN_MV = 10.0
LIT_LARGE_CHAIN_MV = -12.6
LIT_LARGE_LOOP_MV = 2.0
# the same lit bring-up on a part inside the tt DAC's range (-12.8 to +12.4 mV) with room for the window: about
# 3 sigma of the 300-sample chain offset at tt (3.04 mV)
LIT_LARGE_IN_RANGE_CHAIN_MV = -9.0
BEYOND_RANGE_MV = 40.0
NOISE_MV_RMS = 0.5
NOISY_CODE = 3
# a dark bring-up has trimmed by DARK_US, a lit one by LIT_US
DARK_US = 120
LIT_US = 200
ROTATIONS = 32
# one clk312 period apart, so the two runs pair the words the other way round
RELEASES_NS = (20.0, 23.2)


class CaseError(RuntimeError):
    pass


def rtl_parameter(name, path=SEQUENCER):
    """The decimal value of the one 'parameter [int] name = N' line of an RTL source."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror or error}") from None
    declared = [line for line in lines if re.search(rf"\bparameter\b.*\b{re.escape(name)}\b", line)]
    if len(declared) != 1:
        raise BenchError(f"{path}: parameter {name} declared {len(declared)} times, once expected")
    found = re.fullmatch(rf"\s*parameter\s+(?:int\s+)?{re.escape(name)}\s*=\s*(\d+)\s*[,;)]?\s*(//.*)?",
                         declared[0])
    if not found:
        raise BenchError(f"{path}: unreadable parameter line: {declared[0].strip()}")
    return int(found[1])


# widest window of the loop in codes
WINDOW_MAX = rtl_parameter("WINDOW_MAX")


# Icarus benches

def reset_test(folder, sources=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = list(sources or rtl_sources())
    image = compile_icarus("reset_tb", [*sources, ROOT / "tb/reset_tb.sv"], folder / "reset.vvp")
    text = run_vvp(image, cwd=folder)
    figures = parse_figures(text, ["reset_unknown_bits", "reset_bits_checked"])
    return {name: int(value) for name, value in figures.items()}


def latency_test(folder):
    # from the clk312 edge that captures a word of d to the clk156 edge that registers it
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_icarus("latency_tb", [*rtl_sources(), ROOT / "tb/latency_tb.sv"], folder / "latency.vvp")
    text = run_vvp(image, cwd=folder)
    figures = parse_figures(text, ["rtl_latency_ns", "rtl_latency_first_ns", "rtl_latency_second_ns",
                                   "rtl_latency_pairs"])
    if figures["rtl_latency_pairs"] < 1:
        raise BenchError("the latency bench saw no word")
    if figures["rtl_latency_ns"] != max(figures["rtl_latency_first_ns"], figures["rtl_latency_second_ns"]):
        raise BenchError("the latency bench printed a worst case that is not the larger position")
    return figures


# closed loop on the model

def model_sources():
    package = ROOT / "model/model_pkg.sv"
    if not package.exists():
        raise BenchError(f"the model package {package} is missing")
    return [package, *sorted(path for path in (ROOT / "model").glob("*.sv") if path != package)]


@dataclass
class Run:
    name: str
    figures: dict
    states: list = field(default_factory=list)
    amplitudes: list = field(default_factory=list)
    toggles: list = field(default_factory=list)
    codes: list = field(default_factory=list)
    text: str = ""

    def __getitem__(self, name):
        return self.figures[name]

    def entries(self, state):
        return [entry for entry in self.states if entry["state"] == state]

    def first(self, state, after=0.0):
        times = [entry["time_us"] for entry in self.entries(state) if entry["time_us"] >= after]
        return min(times) if times else None

    def state_at(self, time_us):
        current = None
        for entry in self.states:
            if entry["time_us"] > time_us:
                break
            current = entry
        return current


TRACE_STATE = re.compile(r"^trace (\S+) state (\d+) cause (\d+) trim (\d+) reg (\d+) lit (\d+) pending (\d+) "
                         r"edges (\d+) (\d+)\s*$")
TRACE_AMPLITUDE = re.compile(r"^trace (\S+) amplitude (\S+)\s*$")
TRACE_TOGGLES = re.compile(r"^trace (\S+) toggles (\d+)\s*$")
TRACE_CODE = re.compile(r"^trace (\S+) code (\d+) flags ([01]) ([01])\s*$")


def parse_run(name, text):
    figures = parse_figures(text, FINALS)
    run = Run(name, figures, text=text)
    keys = ["state", "cause", "trim", "reg", "lit", "pending", "edge_hi", "edge_lo"]
    for line in text.splitlines():
        if match := TRACE_STATE.match(line):
            entry = {"time_us": float(match[1])}
            entry.update(zip(keys, (int(value) for value in match.groups()[1:])))
            run.states.append(entry)
        elif match := TRACE_AMPLITUDE.match(line):
            run.amplitudes.append((float(match[1]), float(match[2])))
        elif match := TRACE_TOGGLES.match(line):
            run.toggles.append((float(match[1]), int(match[2])))
        elif match := TRACE_CODE.match(line):
            run.codes.append((float(match[1]), int(match[2]), int(match[3]), int(match[4])))
        elif line.startswith("trace") and " injected" not in line and " errors cleared" not in line:
            raise BenchError(f"{name}: unreadable trace line {line!r}")
    if not run.states:
        raise BenchError(f"{name}: the run printed no state trace")
    if run.states[-1]["state"] != figures["final_state"]:
        raise BenchError(f"{name}: the trace ends in state {run.states[-1]['state']}, "
                         f"the status register reads {int(figures['final_state'])}")
    return run


def dac_table(params):
    for line in Path(params).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "dac_mv":
            values = [float(value) for value in fields[2:]]
            if int(fields[1]) != 64 or len(values) != 64:
                raise BenchError(f"{params}: dac_mv does not hold 64 codes")
            return values
    raise BenchError(f"{params}: no dac_mv table")


class ClosedLoop:

    def __init__(self, folder, params):
        self.folder = Path(folder).resolve()
        self.params = Path(params).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if shutil.which("verilator") is None:
            raise BenchError("verilator is not installed")
        sources = [*model_sources(), *rtl_sources(), ROOT / "tb/logic_tb.sv"]
        command = ["verilator", *VERILATOR_FLAGS, "-Mdir", str(self.folder / "obj"), "-o", "logic_sim",
                   "--top-module", "logic_tb", *map(str, sources)]
        result = subprocess.run(command, capture_output=True, text=True)
        (self.folder / "verilator.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"verilator failed, see {self.folder / 'verilator.log'}:\n{result.stderr[-2000:]}")
        self.binary = self.folder / "obj" / "logic_sim"

    def run(self, name, seed=1, **settings):
        plusargs = [f"+params={self.params}", f"+seed={seed}"]
        plusargs += [f"+{key}={value}" for key, value in settings.items()]
        result = subprocess.run([str(self.binary), *plusargs], capture_output=True, text=True, cwd=self.folder)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(" ".join(plusargs) + "\n" + text)
        if result.returncode != 0 or re.search(r"%Error|%Fatal|\berror:", text):
            raise BenchError(f"{name}: the simulation failed (exit {result.returncode}), see {name}.log")
        return parse_run(name, text)


@dataclass
class Outcome:
    name: str
    passed: bool
    reason: str


def check(condition, reason):
    if not condition:
        raise CaseError(reason)


def describe(run):
    return (f"state {STATES.get(int(run['final_state']), run['final_state'])}, "
            f"cause {CAUSES.get(int(run['final_cause']), run['final_cause'])}, code {int(run['final_code'])}, "
            f"edges {int(run['final_edge_hi'])} and {int(run['final_edge_lo'])}")


def window_code(hi, lo):
    """The code that a dark search sets for edges hi and lo, or None where it must fail."""
    if 0 < hi < lo < 64:
        return (hi + lo) // 2
    # a window cut by an end of the range, its missing edge taken one code past that end
    if lo == 64 and 64 - WINDOW_MAX <= hi <= 62:
        return (hi + 64) // 2
    if hi == 0 and 2 <= lo <= WINDOW_MAX:
        return (lo - 1) // 2
    return None


def judge_dark_trim(run):
    hi, lo, code = int(run["final_edge_hi"]), int(run["final_edge_lo"]), int(run["final_code"])
    expected = window_code(hi, lo)
    check(run["final_state"] == WAIT, f"ends in state {STATES.get(int(run['final_state']))}, not wait")
    check(run["final_cause"] == 0, f"failure cause {CAUSES.get(int(run['final_cause']))}")
    check(run["final_lit"] == 0, "the dark line was called lit")
    check(run["final_trim_done"] == 1, "trim done is not set")
    check(expected is not None, f"edges {hi} and {lo} are not a window in range")
    check(code == expected, f"code {code}, where edges {hi} and {lo} give {expected}")
    check(run["final_ofs_hi"] == 0 and run["final_ofs_lo"] == 0, "the loop is outside its window at the end")
    return f"dark, {describe(run)}"


def judge_calibration_fails(run):
    check(run["final_state"] == FAIL, f"ends in state {STATES.get(int(run['final_state']))}, not fail")
    check(CAUSES.get(int(run["final_cause"])) in ("hi_edge", "lo_edge"),
          f"failure cause {CAUSES.get(int(run['final_cause']))}, not a missing edge")
    check(run["valid_words"] == 0, "data were accepted")
    return f"failed with {CAUSES[int(run['final_cause'])]} at {run.first(FAIL):.1f} us"


def judge_lit_bringup(run, dark_code, dark_us, return_us):
    run_start = run.first(RUN)
    check(run_start is not None and run_start < dark_us, "data were not accepted before the dark period")
    check(run.entries(2) and run.entries(2)[0]["time_us"] < run_start, "no search before data were accepted")
    check(any(entry["state"] == 2 and entry["time_us"] >= dark_us for entry in run.states),
          "the search did not run again at the dark period")
    after_dark = run.state_at(return_us)
    check(after_dark is not None and after_dark["state"] == WAIT and after_dark["cause"] == 0,
          "the dark-period search did not end waiting for the signal")
    check(run["final_trim_done"] == 1 and run["final_pending"] == 0, "the dark-period trim is not marked done")
    check(run["final_state"] == RUN, f"ends in state {STATES.get(int(run['final_state']))}, not run")
    code = int(run["final_code"])
    check(abs(code - dark_code) <= 1, f"code {code} against {dark_code} on the dark line")
    first_code = run.state_at(run_start)["reg"]
    return f"data at {run_start:.1f} us with code {first_code}, code {code} after the dark period, dark line {dark_code}"


def judge_noisy_dark(run):
    toggles = [count for time_us, count in run.toggles if run.first(3) is None or time_us < run.first(3)]
    check(toggles and max(toggles) == 1, f"the noise toggled the words at {max(toggles, default=0)} codes, not 1")
    return f"{judge_dark_trim(run)}, words toggled at one code"


def judge_squelch(run, data_us, dark_us, return_us):
    check(run["squelch_words"] == 0, f"{int(run['squelch_words'])} words were not zero while squelched")
    trimmed = run.state_at(data_us)
    check(trimmed is not None and trimmed["state"] == WAIT, "the dark bring-up did not finish before the data")
    code = trimmed["reg"]
    check(run.first(RUN, data_us) is not None, "no data were accepted")
    squelched = run.state_at(return_us)
    check(squelched["state"] == WAIT, f"in state {STATES.get(squelched['state'])} while the line was dark")
    check(run.first(RUN, return_us) is not None, "data were not accepted after the signal returned")
    codes = {entry["reg"] for entry in run.states if entry["time_us"] >= data_us}
    check(codes == {code}, f"the code moved from {code} to {sorted(codes)}")
    check(run["final_state"] == RUN and run["final_locked"] == 1, "the checker is not locked at the end")
    check(run["final_errors"] == 0, f"{int(run['final_errors'])} errors after the return")
    return f"code {code} kept through squelch, locked after the return with no error"


def judge_checker(runs):
    positions = set()
    for run, rotation in runs:
        check(run["final_state"] == RUN, f"rotation {rotation}: ends in state {STATES.get(int(run['final_state']))}")
        check(run["final_locked"] == 1, f"rotation {rotation}, pair phase {int(run['pair_phase'])}: not locked")
        check(run["final_errors"] == 0, f"rotation {rotation}: {int(run['final_errors'])} errors on clean data")
        positions.add((rotation + 32 * int(run["pair_phase"])) % 64)
    check(len(positions) == 64, f"only {len(positions)} of 64 word positions were run")
    return "locked with no error at all 64 positions"


def judge_injected(run):
    check(run["final_locked"] == 1, "not locked")
    check(run["final_errors"] == 1, f"{int(run['final_errors'])} errors counted for one wrong bit")
    return "one wrong bit counted once"


def judge_timeout(run, cause):
    check(run["final_state"] == FAIL, f"ends in state {STATES.get(int(run['final_state']))}, not fail")
    check(CAUSES.get(int(run["final_cause"])) == cause, f"cause {CAUSES.get(int(run['final_cause']))}, not {cause}")
    return f"{cause} at {run.first(FAIL):.1f} us"


# cases

def case_dark_nominal(bench):
    return judge_dark_trim(bench.run("dark_nominal", stop_us=DARK_US))


def case_beyond_range(bench):
    reasons = []
    for sign, label in ((1, "positive"), (-1, "negative")):
        run = bench.run(f"beyond_range_{label}", chain_mv=sign * BEYOND_RANGE_MV, stop_us=DARK_US)
        reasons.append(f"{sign * BEYOND_RANGE_MV:+.0f} mV {judge_calibration_fails(run)}")
    return ", ".join(reasons)


def lit_case(bench, name, amplitude, chain_mv, loop_mv):
    dark = bench.run(f"{name}_dark", chain_mv=chain_mv, loop_mv=loop_mv, stop_us=DARK_US)
    dark_us, return_us = LIT_US, LIT_US + DARK_US
    run = bench.run(name, amp0=amplitude, chain_mv=chain_mv, loop_mv=loop_mv, t1_us=dark_us, amp1=0,
                    t2_us=return_us, amp2=amplitude, stop_us=return_us + 30)
    try:
        judge_dark_trim(dark)
    except CaseError:
        accepted = run.first(RUN)
        accepted = f"accepts data at {accepted:.1f} us" if accepted is not None else "accepts no data"
        raise CaseError(f"the same part on a dark line is not trimmed ({describe(dark)}), "
                        f"the lit run {accepted} and ends in {describe(run)}") from None
    return judge_lit_bringup(run, int(dark["final_code"]), dark_us, return_us)


def case_lit_small(bench):
    return lit_case(bench, "lit_25mv", LIT_SMALL_MVPPD, LIT_SMALL_CHAIN_MV, 0.0)


def case_lit_large(bench):
    return lit_case(bench, "lit_800mv", LIT_LARGE_MVPPD, LIT_LARGE_CHAIN_MV, LIT_LARGE_LOOP_MV)


def case_lit_large_in_range(bench):
    return lit_case(bench, "lit_800mv_in_range", LIT_LARGE_MVPPD, LIT_LARGE_IN_RANGE_CHAIN_MV, LIT_LARGE_LOOP_MV)


def case_noisy_dark(bench):
    # the part's offset sits three codes from code 0, so the loop nulls it at code 0 of the lit check
    chain_mv = -dac_table(bench.params)[NOISY_CODE]
    run = bench.run("dark_noise", chain_mv=chain_mv, noise_mv=NOISE_MV_RMS, stop_us=DARK_US)
    return f"{chain_mv:+.1f} mV, {judge_noisy_dark(run)}"


def case_squelch(bench):
    data_us, dark_us, return_us = DARK_US, DARK_US + 40, DARK_US + 80
    run = bench.run("squelch_return", amp1=LIT_SMALL_MVPPD, t1_us=data_us, amp2=0, t2_us=dark_us,
                    amp3=LIT_SMALL_MVPPD, t3_us=return_us, clear_us=return_us + 30, stop_us=return_us + 60)
    return judge_squelch(run, data_us, dark_us, return_us)


def case_checker(bench):
    fast = {"override": 1, "bias": 16, "sd_assert": 16, "settle": 16, "amp0": LIT_SMALL_MVPPD, "stop_us": 6}
    runs = []
    for rotation in range(ROTATIONS):
        for release in RELEASES_NS:
            run = bench.run(f"rotation_{rotation}_{release:g}", rotation=rotation, release_ns=release, **fast)
            runs.append((run, rotation))
    reason = judge_checker(runs)
    injected = bench.run("injected_error", rotation=7, inject_us=4, **fast)
    return f"{reason}, {judge_injected(injected)}"


def case_timeouts(bench):
    signal = bench.run("timeout_signal", signal_timeout=1, stop_us=DARK_US + 30)
    step = bench.run("timeout_step", timeout=4, bias=16, stop_us=30)
    return f"{judge_timeout(signal, 'signal_timeout')}, {judge_timeout(step, 'lit_timeout')}"


CASES = [
    ("dark_nominal", case_dark_nominal),
    ("offset_beyond_range", case_beyond_range),
    ("lit_25mvppd", case_lit_small),
    ("lit_800mvppd", case_lit_large),
    ("lit_800mvppd_in_range", case_lit_large_in_range),
    ("dark_noise_high_offset", case_noisy_dark),
    ("squelch_return", case_squelch),
    ("checker_rotations", case_checker),
    ("timeouts", case_timeouts),
]


def run_cases(bench, cases=CASES):
    outcomes = []
    for name, case in cases:
        try:
            outcomes.append(Outcome(name, True, case(bench)))
        except (CaseError, BenchError) as error:
            outcomes.append(Outcome(name, False, str(error)))
    return outcomes


@dataclass
class BringUp:
    code: int
    state: str
    integrator_mv: float


def bringup(params, folder, chain_mv=0.0, loop_mv=0.0, data_mvppd=LIT_SMALL_MVPPD):
    """Dark bring-up at the given offsets, then data: the trim code, state and integrator the lane starts from."""
    bench = ClosedLoop(folder, params)
    run = bench.run("bringup", chain_mv=chain_mv, loop_mv=loop_mv, amp1=data_mvppd, t1_us=DARK_US,
                    stop_us=DARK_US + 80)
    judge_dark_trim_before(run, DARK_US)
    if run["final_state"] != RUN:
        raise BenchError(f"bring-up ends in state {STATES.get(int(run['final_state']))} with data")
    return BringUp(int(run["final_trim"]), STATES[int(run["final_state"])], float(run["final_integrator_mv"]))


def judge_dark_trim_before(run, data_us):
    entry = run.state_at(data_us)
    if entry is None or entry["state"] != WAIT or entry["cause"] != 0:
        raise BenchError("the dark bring-up did not finish before the data")


def characterise_model(folder):
    try:
        from characterise import CharacteriseError, characterise
    except ImportError as error:
        raise BenchError(f"the model characterisation cannot be loaded: {error}") from None

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this bench through signoff")
    corner = {name: value for name, value in os.environ.items() if name.startswith("SIGNOFF_")}
    try:
        return characterise(folder, header, netlist, corner)
    except CharacteriseError as error:
        raise BenchError(f"characterisation failed: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_ctrl closed around the real-number model")
    parser.add_argument("--params", help="model parameter file, in place of characterising at tt")
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--reset-only", action="store_true", help="run only the Icarus reset and latency benches")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        reset = reset_test(folder / "reset")
        latency = latency_test(folder / "latency")
    except (BenchError, OSError) as error:
        sys.exit(f"error: {error}")
    print(f"rtl_latency_ns = {latency['rtl_latency_ns']:.2f}")
    print(f"reset_unknown_bits = {reset['reset_unknown_bits']}")
    print(f"reset_bits_checked = {reset['reset_bits_checked']}", flush=True)
    if args.reset_only:
        return

    try:
        params = args.params or characterise_model(folder / "characterise")
        bench = ClosedLoop(folder / "closed_loop", params)
    except (BenchError, OSError) as error:
        sys.exit(f"error: {error}")

    outcomes = run_cases(bench)
    for outcome in outcomes:
        print(f"case {outcome.name}: {'pass' if outcome.passed else 'FAIL'} ({outcome.reason})")
    print(f"failures = {sum(not outcome.passed for outcome in outcomes)}")
    print(f"cases_run = {len(outcomes)}")


if __name__ == "__main__":
    main()

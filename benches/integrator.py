#!/usr/bin/env python3

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import offset as offset_bench  # noqa: E402
from benches import trim as trimming  # noqa: E402
from tools import offset, prbs, spicerun  # noqa: E402

OP_RAW = "integrator_op.raw"
NULL_TABLE = "integrator_null.dat"
INTEGRATOR = ("xafe.ctlp", "xafe.ctln")
LOW_PASS = ("xafe.xofs.fp", "xafe.xofs.fn")

# whole PRBS7 periods of data with the integrator released at t=0, as in the offset bench's held transients
LEAD_IN = offset_bench.LEAD_IN
AVERAGE_START = offset_bench.AVERAGE_START
PERIOD = offset_bench.PERIOD
MAX_STEP_PS = offset_bench.MAX_STEP_PS
# ef4's average is read in the sixth period. Once data start, the average at ef1 settles with a time constant of
# about 12 ns, so at tt the first period read 1.07 mV below the settled average at ef4 and the fifth 0.02 mV.
WARM_UP_PERIODS = 5
# the period before must agree to this, or the trial fails
SETTLE_MV = 0.05

# balanced data for the model's edge area: PRBS7 and then its complement, read in the fourth 254-bit period
BALANCED_WARM_UP_PERIODS = 3

# added input offset for the null sweep, about 1 mV for 10 uA, so 230 mV of integrator at tt
NULL_SWEEP_UA = 8
NULL_STEP_UA = 0.5

# bracket and refinement, by count
STEP_MV = 10.0
WIDEN = 5
REFINE = 3
TOLERANCE_MV = 0.5
# the drive is straight to about 1.5 % over 40 mV, so a bracket this narrow is interpolated without a further trial
NARROW_MV = 12.0
# the .ic must reach the integrator; a start further than this from the trial means it did not
START_TOLERANCE_MV = 0.5


class IntegratorError(spicerun.SpiceError):
    pass


@dataclass
class Trial:
    integrator_mv: float
    drive_mv: float


def dark_point(folder, header, netlist, vddl, code):
    """Node voltages of the closed loop at code without data, by name, and the loop amplifier's null (ef4, mV)
    against the integrator (mV) from the same loop moved by an added input offset."""
    control = "\n".join([
        trimming.set_code(code),
        f"alter vloop dc = {vddl}",
        "op",
        "set filetype=ascii",
        f"write {OP_RAW} all",
        "destroy all",
        f"dc iofs {-NULL_SWEEP_UA}u {NULL_SWEEP_UA}u {NULL_STEP_UA}u",
        "let control = v(xafe.ctlp) - v(xafe.ctln)",
        "let e4 = v(xafe.e4p) - v(xafe.e4n)",
        "set wr_singlescale",
        f"wrdata {NULL_TABLE} control e4",
    ])
    for name in (OP_RAW, NULL_TABLE):
        (Path(folder) / name).unlink(missing_ok=True)
    trimming.run_started(folder, "integrator_op", lambda start: trimming.afe_deck(header, netlist, vddl, control, start=start),
                         trimming.SWEEP_STARTS)
    voltages = spicerun.read_op(Path(folder) / OP_RAW)
    missing = [name for name in (*INTEGRATOR, *LOW_PASS, "xafe.e4p", "xafe.e4n") if name not in voltages]
    if missing:
        raise IntegratorError(f"{OP_RAW}: no {missing[0]}")
    return voltages, null_line(Path(folder) / NULL_TABLE)


def null_line(path):
    """ef4's null against the integrator, both in mV, interpolated over the swept integrator range.

    The integrator's leak and the amplifier's output conductance move the null with ctlp (by about 0.13 mV over
    70 mV of integrator at tt), so the drive of a trial is taken against the null at its own integrator voltage.
    """
    try:
        _, control, e4 = offset.read_columns(path, 3)
    except OSError as error:
        raise IntegratorError(f"cannot read {path}: {error.strerror or error}") from None
    except offset.OffsetError as error:
        raise IntegratorError(str(error)) from None
    points = sorted(zip((1e3 * value for value in control), (1e3 * value for value in e4)))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise IntegratorError(f"{path}: the integrator does not move monotonically with the added offset")
    integrator_mv, null_mv = (numpy.array(column) for column in zip(*points))

    def null(at_mv):
        if not integrator_mv[0] <= at_mv <= integrator_mv[-1]:
            raise IntegratorError(f"{at_mv:.3f} mV lies outside the null sweep's {integrator_mv[0]:.3f} to "
                                  f"{integrator_mv[-1]:.3f} mV")
        return float(numpy.interp(at_mv, integrator_mv, null_mv))

    return null


def held_cards(dark, integrator_mv):
    """.ic cards that set the integrator to integrator_mv above ctln and hold the loop amplifier's low-pass at the
    dark null, so that the amplifier is balanced when the transient starts."""
    positive, negative = INTEGRATOR
    held = {name: dark[name] for name in (negative, *LOW_PASS)}
    held[positive] = dark[negative] + integrator_mv * 1e-3
    return spicerun.cards(held, ".ic")


def transient_control(code, vddl, stop, name):
    return "\n".join([
        trimming.set_code(code),
        f"alter vloop dc = {vddl}",
        # gear integration stops on a time step too small at 800 mVppd
        "option method=trap xmu=0.49",
        # reltol 1e-3 moved a settled ef4 average by less than 0.01 uV against 1e-4 at tt, and saves a fifth
        "option reltol=1e-3",
        f"tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP_PS}p",
        "let e4 = v(xafe.e4p) - v(xafe.e4n)",
        "let control = v(xafe.ctlp) - v(xafe.ctln)",
        "set wr_singlescale",
        f"wrdata {name}.dat e4 control",
    ])


def read_drive(path, null, integrator_mv=None, warm_up=WARM_UP_PERIODS, period=PERIOD):
    """The integrator and the loop amplifier's drive (ef4's average less null(integrator)) over the pattern period
    after warm_up whole periods, which must agree with the period before to SETTLE_MV.

    The drive is read at ef4 and not as the integrator's drift, because fp - fn follows PRBS7's runs by about
    10 mV from the held null, so the first periods' drift is the low-pass starting up. At DC the low-pass passes
    ef4's average. integrator_mv, when given, is the value that the .ic set, which the table's first row must hold.
    """
    if warm_up < 1:
        raise IntegratorError("the settling check needs a period before the one read")
    start = AVERAGE_START + warm_up * period
    try:
        time, e4, control = offset.read_columns(path, 3)
        if integrator_mv is not None and abs(1e3 * control[0] - integrator_mv) > START_TOLERANCE_MV:
            raise IntegratorError(f"{path}: the integrator starts at {1e3 * control[0]:.3f} mV, not {integrator_mv:.3f} mV")
        before, _ = offset.period_average(time, e4, start - period, period, 1)
        e4_mean, _ = offset.period_average(time, e4, start, period, 1)
        control_mean, _ = offset.period_average(time, control, start, period, 1)
    except OSError as error:
        raise IntegratorError(f"cannot read {path}: {error.strerror or error}") from None
    except offset.OffsetError as error:
        raise IntegratorError(str(error)) from None
    if abs(e4_mean - before) * 1e3 > SETTLE_MV:
        raise IntegratorError(f"{path}: ef4's average still moves by {1e3 * (e4_mean - before):+.4f} mV "
                              f"from period {warm_up} to period {warm_up + 1}")
    return Trial(1e3 * control_mean, 1e3 * e4_mean - null(1e3 * control_mean))


def bracket(tried):
    """The two neighbouring trials between which the drive changes sign, or None."""
    ordered = sorted(tried, key=lambda trial: trial.integrator_mv)
    if any(later.integrator_mv <= earlier.integrator_mv for earlier, later in zip(ordered, ordered[1:])):
        raise IntegratorError("two trials hold the same integrator voltage")
    changes = [index for index in range(len(ordered) - 1)
               if (ordered[index].drive_mv > 0) != (ordered[index + 1].drive_mv > 0)]
    if len(changes) > 1:
        raise IntegratorError(f"the drive changes sign {len(changes)} times over the trials")
    if not changes:
        return None
    return ordered[changes[0]], ordered[changes[0] + 1]


def interpolate(pair):
    low, high = pair
    try:
        return offset.crossing([low.integrator_mv, high.integrator_mv], [low.drive_mv, high.drive_mv])
    except offset.OffsetError as error:
        raise IntegratorError(str(error)) from None


def search(measure, start_mv, step_mv=STEP_MV, widen=WIDEN, refine=REFINE, tolerance_mv=TOLERANCE_MV,
           narrow_mv=NARROW_MV):
    """The integrator voltage where the drive changes sign; measure(mV) runs one trial.

    A positive drive pulls ctlp down, so the walk steps down from a trial whose drive is positive and up from one
    whose drive is negative, by step_mv, at most widen times after the first trial. A bracket wider than
    narrow_mv gets a trial at its interpolated point, at most refine times, until the point moves by no more
    than tolerance_mv.
    """
    tried = [measure(start_mv)]
    for _ in range(widen):
        if bracket(tried):
            break
        last = tried[-1]
        tried.append(measure(last.integrator_mv + (-step_mv if last.drive_mv > 0 else step_mv)))
    pair = bracket(tried)
    if pair is None:
        span = sorted(trial.integrator_mv for trial in tried)
        raise IntegratorError(f"the drive keeps its sign from {span[0]:.3f} to {span[-1]:.3f} mV "
                              f"({len(tried)} trials)")

    estimate = interpolate(pair)
    if pair[1].integrator_mv - pair[0].integrator_mv <= narrow_mv:
        return estimate, tried
    for _ in range(refine):
        tried.append(measure(estimate))
        pair = bracket(tried)
        previous, estimate = estimate, interpolate(pair)
        if abs(estimate - previous) <= tolerance_mv or pair[1].integrator_mv - pair[0].integrator_mv <= narrow_mv:
            return estimate, tried
    raise IntegratorError(f"the equilibrium still moves by {abs(estimate - previous):.3f} mV after {refine} refinements")


def equilibrium(folder, header, netlist, vddl, code, amplitude_mvppd, model_mv=None, report=None):
    """The transistors' with-data integrator equilibrium (ctlp - ctln) in mV at code, from held transients.

    The search starts from model_mv, the model's own state, or from the dark state when it is left out.
    """
    report = report or (lambda line: print(line, file=sys.stderr))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vddl = float(vddl)
    try:
        dark, null = dark_point(folder, header, netlist, vddl, code)
        dark_mv = 1e3 * (dark[INTEGRATOR[0]] - dark[INTEGRATOR[1]])
        report(f"integrator dark {dark_mv:.3f} mV, ef4 null {null(dark_mv):.4f} mV at code {code}")

        bits = math.ceil((AVERAGE_START + (WARM_UP_PERIODS + 1) * PERIOD - LEAD_IN) * prbs.BIT_RATE) + 2
        source = folder / "integrator_tia.inc"
        prbs.write_nrz_source(source, bits, amplitude_mvppd, lead_in=LEAD_IN)
        stop = AVERAGE_START + (WARM_UP_PERIODS + 1) * PERIOD + 0.05e-9
        tried = []

        def measure(integrator_mv):
            name = f"integrator{len(tried)}"
            cards = held_cards(dark, integrator_mv)
            control = transient_control(code, vddl, stop, name)
            trimming.run_started(folder, name,
                                 lambda start: trimming.afe_deck(header, netlist, vddl, control, source, f"{start}\n{cards}"),
                                 trimming.TRANSIENT_STARTS)
            trial = read_drive(folder / f"{name}.dat", null, integrator_mv)
            tried.append(trial)
            report(f"integrator trial {integrator_mv:.3f} mV: mean {trial.integrator_mv:.3f} mV, "
                   f"drive {trial.drive_mv:+.4f} mV")
            return trial

        result, _ = search(measure, dark_mv if model_mv is None else float(model_mv))
    except IntegratorError:
        raise
    except (spicerun.SpiceError, OSError, ValueError) as error:
        raise IntegratorError(str(error)) from None
    return result


def balanced_bits(count):
    """count bits of PRBS7 followed by its complement, repeated: PRBS7's runs and edges, as many ones as zeros."""
    period = prbs.prbs7(prbs.PERIOD)
    pattern = period + [1 - bit for bit in period]
    return [pattern[index % len(pattern)] for index in range(count)]


def pattern_edges(pattern):
    """Edges of a repeated pattern in one of its periods."""
    return sum(bit != pattern[index - 1] for index, bit in enumerate(pattern))


def balanced_average(folder, header, netlist, vddl, code, amplitude_mvppd, report=None):
    """ef4's average (mV) with balanced data at the dark integrator of code, and the edges a pattern period holds.

    A symmetric chain holds this average at the dark level's few uV, so what is left is the chain's own duty
    distortion and the asymmetry of its edges, which the held PRBS7 trials see on top of PRBS7's extra one.
    """
    report = report or (lambda line: print(line, file=sys.stderr))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vddl = float(vddl)
    pattern = balanced_bits(2 * prbs.PERIOD)
    period = len(pattern) / prbs.BIT_RATE
    try:
        dark, _ = dark_point(folder, header, netlist, vddl, code)
        dark_mv = 1e3 * (dark[INTEGRATOR[0]] - dark[INTEGRATOR[1]])
        stop = AVERAGE_START + (BALANCED_WARM_UP_PERIODS + 1) * period + 0.05e-9
        source = folder / "balanced_tia.inc"
        prbs.write_pattern_source(source, balanced_bits(math.ceil((stop - LEAD_IN) * prbs.BIT_RATE) + 2),
                                  amplitude_mvppd, lead_in=LEAD_IN)
        cards = held_cards(dark, dark_mv)
        control = transient_control(code, vddl, stop, "balanced")
        trimming.run_started(folder, "balanced",
                             lambda start: trimming.afe_deck(header, netlist, vddl, control, source, f"{start}\n{cards}"),
                             trimming.TRANSIENT_STARTS)
        trial = read_drive(folder / "balanced.dat", lambda mv: 0.0, dark_mv, BALANCED_WARM_UP_PERIODS, period)
    except IntegratorError:
        raise
    except (spicerun.SpiceError, OSError, ValueError) as error:
        raise IntegratorError(str(error)) from None
    report(f"balanced data at code {code}: ef4 average {trial.drive_mv:.4f} mV, integrator {trial.integrator_mv:.3f} mV")
    return trial.drive_mv, pattern_edges(pattern)


def error_pct(model_mv, transistor_mv):
    """The model's integrator state against the transistors', in % of the transistors'."""
    if not (math.isfinite(model_mv) and math.isfinite(transistor_mv)):
        raise IntegratorError(f"integrator states {model_mv} and {transistor_mv} mV")
    if transistor_mv == 0:
        raise IntegratorError("the transistors' integrator state is 0 mV, a percentage of it is undefined")
    return 100 * abs(model_mv - transistor_mv) / abs(transistor_mv)


def main(argv=None):
    parser = argparse.ArgumentParser(description="with-data integrator equilibrium of rx_afe by held transients")
    parser.add_argument("--code", type=int, required=True, help="trim code")
    parser.add_argument("--model-mv", type=float, required=True, help="the model's with-data integrator state, mV")
    parser.add_argument("--amplitude-mvppd", type=float, help="PRBS7 amplitude (default $SIGNOFF_VIN_MVPPD, else 25)")
    args = parser.parse_args(argv)
    amplitude = args.amplitude_mvppd or float(os.environ.get("SIGNOFF_VIN_MVPPD") or offset_bench.AMPLITUDE_MVPPD)
    try:
        folder = trimming.environment("SIGNOFF_DIR")
        header, netlist = trimming.environment("SIGNOFF_HEADER"), trimming.environment("SIGNOFF_NETLIST")
        vddl = trimming.environment("SIGNOFF_VDDL")
        transistor_mv = equilibrium(Path(folder) / "integrator", header, netlist, vddl, args.code, amplitude,
                                    args.model_mv)
        percent = error_pct(args.model_mv, transistor_mv)
    except spicerun.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"integrator_equilibrium_mv = {transistor_mv:.3f}")
    print(f"integrator_error_pct = {percent:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

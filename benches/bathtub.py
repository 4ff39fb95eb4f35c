#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import model_eye  # noqa: E402
from model import budget  # noqa: E402
from tools import lanemeasure  # noqa: E402

BITS = 100000
AMPLITUDE_MVPPD = 25.0
STEP_PS = 2
COLUMNS = 50
# bits run ahead of the record, for the channel's pulse and the chain to fill
LEAD_BITS = 60
BIT_PS = 100.0
LEAD_IN_PS = 2000.0
# the curve is drawn this far either side of the eye centre
SPAN_PS = 60.0
RECORD = "bathtub.rec"
BUDGET_NAMES = ["trim_code", "input_noise_uvrms", "output_noise_mvrms", "clock_jitter_ps"]


class BathtubError(Exception):
    pass


def record(params, folder, code, bits=BITS, amplitude=AMPLITUDE_MVPPD):
    """Settle the loop in the coarse view, then record bits of the fine view; returns the record's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(params).resolve()
    common = {"vin_mvppd": f"{amplitude:g}", "trim": int(code)}
    try:
        executable = model_eye.build(folder, (COLUMNS, STEP_PS))
        settled = model_eye.run(executable, params, folder, "settle", view="coarse", bits=model_eye.SETTLE_BITS, **common)
        if "integrator_mv" not in settled:
            raise BathtubError("the settling run printed no integrator state")
        path = folder / RECORD
        model_eye.run(executable, params, folder, "record", view="fine", bits=bits + LEAD_BITS + 4, record=path,
                      start_ps=f"{LEAD_IN_PS + LEAD_BITS * BIT_PS:g}",
                      integrator_mv=f"{settled['integrator_mv']:.6f}", **common)
    except model_eye.ModelError as error:
        raise BathtubError(str(error)) from None
    return path


def read_record(path):
    """Offsets (ps from the latch decision) of the columns, and the sampler input in mV, one row a bit."""
    try:
        with open(path) as stream:
            header = stream.readline()
            values = np.array(stream.read().split(), dtype=float)
    except OSError as error:
        raise BathtubError(f"cannot read {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise BathtubError(f"{path}: {error}") from None
    found = re.fullmatch(r"# first_offset_ps (\S+) step_ps (\d+) columns (\d+)\s*", header)
    if not found:
        raise BathtubError(f"{path}: no header line with the first offset, step and columns")
    first, step, columns = float(found[1]), int(found[2]), int(found[3])
    if columns < 3 or len(values) == 0 or len(values) % columns or not np.all(np.isfinite(values)):
        raise BathtubError(f"{path}: {len(values)} values do not fill rows of {columns} finite values")
    return first + step * np.arange(columns), values.reshape(-1, columns)


def windows(offsets, values):
    """Each bit with its neighbours, three bits wide, so that an eye centred anywhere in the bit has both walls."""
    if len(values) < 3:
        raise BathtubError(f"{len(values)} bits recorded, three needed for a window")
    return (np.concatenate([offsets - BIT_PS, offsets, offsets + BIT_PS]),
            np.hstack([values[:-2], values[1:-1], values[2:]]))


def bit_signs(values, candidates=None):
    """+1 or -1 for each row's bit, its sign in the column where the eye is most open; the signs must be PRBS7.

    The centre is sought among the candidate columns (a mask, all by default), and columns that tie for the
    widest opening give their middle one.
    """
    least = np.min(np.abs(values), axis=0)
    if candidates is not None:
        least = np.where(candidates, least, -1.0)
    widest = np.flatnonzero(least >= least.max())
    centre = int(widest[len(widest) // 2])
    bits = values[:, centre] > 0
    alignment = lanemeasure.align_prbs(bits)
    if alignment.errors:
        raise BathtubError(f"the signs at the eye centre differ from PRBS7 in {alignment.errors} of {len(bits)} bits")
    return np.where(bits, 1.0, -1.0), centre


def ber_curve(offsets, values, signs, noise_mv, jitter_ps):
    """Mean error probability over the bits at each offset, from Gaussian noise and jitter through each bit's slope."""
    if noise_mv <= 0 or jitter_ps < 0:
        raise BathtubError(f"noise {noise_mv} mV must be positive and jitter {jitter_ps} ps not negative")
    slope = np.gradient(values, offsets, axis=1)
    sigma = np.sqrt(noise_mv ** 2 + (slope * jitter_ps) ** 2)
    return np.mean(budget.q(values * signs[:, None] / sigma), axis=0)


def opening(offsets, ber, centre, target=budget.TARGET_BER):
    """Offsets (ps) on either side of the centre column where the curve rises through target."""
    level = np.log10(np.maximum(ber, 1e-300))
    goal = np.log10(target)
    if level[centre] > goal:
        raise BathtubError(f"the curve is {ber[centre]:.3g} at the eye centre, above {target:g}")
    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(offsets) and level[index + direction] <= goal:
            index += direction
        if not 0 <= index + direction < len(offsets):
            raise BathtubError(f"the curve stays below {target:g} to the {'left' if direction < 0 else 'right'} "
                               "end of the record")
        outer = index + direction
        edges.append(float(np.interp(goal, [level[index], level[outer]], [offsets[index], offsets[outer]])))
    return edges[0], edges[1]


def plot(offsets, ber, left, right, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.semilogy(offsets, np.maximum(ber, 1e-20), color="tab:blue")
    axes.axhline(budget.TARGET_BER, color="grey", linestyle="--", linewidth=0.8)
    for edge in (left, right):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("sampling instant from the widest vertical opening (ps)")
    axes.set_ylabel("estimated bit error rate")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/bathtub.py",
                                     description="Bathtub of the real-number model with the budget's noise and jitter.")
    parser.add_argument("--run", required=True, help="the model bench's corner folder (char/ and budget/ inside)")
    parser.add_argument("--corner", required=True, help="corner name for the title")
    parser.add_argument("--out", required=True, help="PNG to draw")
    parser.add_argument("--folder", help="work folder (default build/bathtub/CORNER)")
    parser.add_argument("--bits", type=int, default=BITS, help=f"bits recorded (default {BITS})")
    args = parser.parse_args(argv)
    if args.bits < 1000:
        parser.error("--bits must be at least 1000")
    run = Path(args.run)
    folder = Path(args.folder or ROOT / "build" / "bathtub" / args.corner)
    try:
        figures = budget.read_figures(run / "budget" / "budget.figures", BUDGET_NAMES)
        params = run / "char" / "slice_model.params"
        values, _ = characterise.read_params(params)
        path = record(params, folder, int(figures["trim_code"]), args.bits)
        offsets, samples = windows(*read_record(path))
        if len(samples) < args.bits:
            raise BathtubError(f"{len(samples)} bits recorded, {args.bits} asked for")
        samples = samples[:args.bits] + values["sampler_offset_mv"]
        signs, centre = bit_signs(samples, np.abs(offsets) <= BIT_PS / 2)
        keep = np.abs(offsets - offsets[centre]) <= SPAN_PS
        offsets, samples = offsets[keep] - offsets[centre], samples[:, keep]
        centre = int(np.argmin(np.abs(offsets)))
        ber = ber_curve(offsets, samples, signs, figures["output_noise_mvrms"], figures["clock_jitter_ps"])
        left, right = opening(offsets, ber, centre)
    except (BathtubError, budget.BudgetError, characterise.CharacteriseError, lanemeasure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    title = (f"Real-number model at {args.corner}, {AMPLITUDE_MVPPD:g} mVppd, {len(samples)} bits of PRBS7\n"
             f"input noise {figures['input_noise_uvrms']:.0f} uV rms ({figures['output_noise_mvrms']:.1f} mV at the "
             f"sampler input), clock jitter {figures['clock_jitter_ps']:g} ps rms")
    plot(offsets, ber, left, right, title, args.out)
    print("\n".join(lanemeasure.figure_lines([
        ("bathtub_bits", len(samples)), ("bathtub_left_ps", left), ("bathtub_right_ps", right),
        ("bathtub_opening_ps", right - left), ("bathtub_centre_ber", float(ber[centre]))])))
    return 0


if __name__ == "__main__":
    sys.exit(main())

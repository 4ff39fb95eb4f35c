#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import deckparts  # noqa: E402
import model_eye  # noqa: E402
from model import budget  # noqa: E402
from tools import lanemeasure, spicerun  # noqa: E402

# small enough that no stage of the model limits: stage 4 peaks near 70 mV against its 277 mV swing at tt
LINEAR_MVPPD = 1.0
BIT_PS = 100.0
SPECTRUM = "noise.dat"
INPUTS = "budget_inputs.figures"
FIGURES = "budget.figures"
PRINTED = ["sensitivity_mvppd", "input_noise_uvrms", "clock_jitter_ps", "budget_gain_db", "output_noise_mvrms",
           "linear_eye_ratio"]


class NoiseError(Exception):
    pass


def noise_spectrum(folder, header, netlist, code):
    """Run the noise deck at the trim code and return the path of its spectrum table."""
    folder = Path(folder)
    (folder / SPECTRUM).unlink(missing_ok=True)
    try:
        text = characterise.deck_text("noise.sp", Path(header).resolve(), Path(netlist).resolve(),
                                      {"TRIM": deckparts.trim_sources(code)})
        spicerun.run(folder, "noise", text, "noise_done = 1")
    except (characterise.CharacteriseError, spicerun.SpiceError) as error:
        raise NoiseError(f"noise deck: {error}") from None
    return folder / SPECTRUM


def steepest_slope(time, voltage, phase_ps, settle_ns=model_eye.EYE_SETTLE_NS):
    """Largest |dV/dt| in mV/ps at the sampling instants, one a bit at phase_ps after settle_ns."""
    first = np.ceil((settle_ns * 1e3 - phase_ps) / BIT_PS) * BIT_PS + phase_ps
    instants = np.arange(first, time[-1] * 1e12 - BIT_PS / 2, BIT_PS) * 1e-12
    if len(instants) < lanemeasure.ALIGN_MIN_BITS:
        raise NoiseError(f"{len(instants)} sampling instants after {settle_ns} ns, "
                         f"at least {lanemeasure.ALIGN_MIN_BITS} needed")
    slope = np.interp(instants, time, np.gradient(voltage, time))
    return float(np.max(np.abs(slope)) * 1e-9)


def linear_eye(params, folder, code, amplitude=LINEAR_MVPPD):
    """Eye height and steepest slope at the sampler input per mVppd, from the model at a small amplitude."""
    try:
        eye = model_eye.model_eye(params, folder, amplitude, code)
        table = lanemeasure.read_table(Path(folder) / "model_eye.dat")
    except (model_eye.ModelError, characterise.CharacteriseError, lanemeasure.MeasureError) as error:
        raise NoiseError(f"linear model eye: {error}") from None
    slope = steepest_slope(table.time, table.differential(model_eye.EYE_PAIR), eye.sampling_instant_ps)
    return {"eye_per_mvppd": eye.eye_height_mv / amplitude, "slope_per_mvppd": slope / amplitude}


def budget_side(folder, header, netlist, params, code):
    """Noise deck, linear model eye and budget at the corner; prints the budget's figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        spectrum = noise_spectrum(folder, header, netlist, code)
        values, _ = characterise.read_params(params)
        inputs = linear_eye(params, folder / "linear", code)
        inputs.update({name: values[name] for name in ("sampler_offset_mv", "sampler_aperture_ps")})
        inputs = budget.check_figures(inputs, budget.INPUT_NAMES)
        (folder / INPUTS).write_text("".join(f"{name} = {value:.9g}\n" for name, value in inputs.items()))
        figures = budget.evaluate(*budget.read_spectrum(spectrum), inputs)
    except (NoiseError, characterise.CharacteriseError, budget.BudgetError) as error:
        sys.exit(f"error: {error}")
    (folder / FIGURES).write_text("\n".join(lanemeasure.figure_lines([("trim_code", int(code)), *figures.items()])) + "\n")
    print("\n".join(lanemeasure.figure_lines((name, figures[name]) for name in PRINTED)), flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/noise.py",
                                     description="Chain output noise at the corner and the budget from a model run's parameters.")
    parser.add_argument("--params", required=True, help="parameter file written by characterise.py")
    parser.add_argument("--trim", type=int, required=True, help="trim code found by the logic")
    parser.add_argument("--folder", required=True, help="run folder")
    args = parser.parse_args(argv)
    header, netlist = deckparts.environment("SIGNOFF_HEADER"), deckparts.environment("SIGNOFF_NETLIST")
    if not 0 <= args.trim <= 63:
        parser.error("--trim must lie in 0 to 63")
    return budget_side(args.folder, header, netlist, args.params, args.trim)


if __name__ == "__main__":
    sys.exit(main())

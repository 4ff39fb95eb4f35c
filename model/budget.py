#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.figures import FigureError, named_figures, number  # noqa: E402

TARGET_BER = 1e-12
# random jitter of the 5 GHz clock at the latch, source and clk_buf together; the slice has no clock
# generator of its own, so this is an assumption of the budget and not a simulated figure
CLOCK_JITTER_PS = 0.3
# midband, where the ac bench also reads its gain
GAIN_HZ = 1e8
# the latch tracks through one pole of aperture / 2.2 (10 to 90 %), as in samplers_model
APERTURE_TO_TAU = 1 / 2.2
INPUT_NAMES = ["eye_per_mvppd", "slope_per_mvppd", "sampler_offset_mv", "sampler_aperture_ps"]


class BudgetError(Exception):
    pass


def q(x):
    """Gaussian tail probability, elementwise."""
    return 0.5 * np.vectorize(math.erfc, otypes=[float])(np.asarray(x, dtype=float) / math.sqrt(2))


def q_inverse(probability):
    if not 0 < probability < 0.5:
        raise BudgetError(f"tail probability {probability} outside 0 to 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if q(middle) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def integrated_noise(frequency, density, tau_s=0.0):
    """Rms of a noise density (per root Hz) over the frequency points, through one pole of tau_s."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BudgetError("the noise spectrum needs matching frequency and density columns of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BudgetError("the noise spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density < 0):
        raise BudgetError("the noise spectrum must rise in frequency and hold no negative density")
    power = density ** 2 / (1 + (2 * np.pi * frequency * tau_s) ** 2)
    return float(np.sqrt(np.trapezoid(power, frequency)))


def eye_argument(amplitude, eye_ratio, noise, slope, jitter_ps, offset=0.0):
    """Eye half-height over the total rms at amplitude; all voltages referred to one point, in the amplitude's unit."""
    amplitude = np.asarray(amplitude, dtype=float)
    half = amplitude * eye_ratio / 2 - abs(offset)
    sigma = np.sqrt(noise ** 2 + (amplitude * slope * jitter_ps) ** 2)
    return half / sigma


def ber(amplitude, eye_ratio, noise, slope, jitter_ps, offset=0.0):
    return q(eye_argument(amplitude, eye_ratio, noise, slope, jitter_ps, offset))


def sensitivity(eye_ratio, noise, slope, jitter_ps, offset=0.0, target=TARGET_BER):
    """Amplitude whose eye_argument is Q^-1(target).

    With a = eye_ratio / 2, b = |offset|, c = noise and d = slope * jitter, (a A - b)^2 = q^2 (c^2 + d^2 A^2)
    is a quadratic in A, and its larger root is the one with an open eye.
    """
    if eye_ratio <= 0 or noise <= 0 or slope < 0 or jitter_ps < 0:
        raise BudgetError(f"eye ratio {eye_ratio} and noise {noise} must be positive, slope {slope} and jitter "
                          f"{jitter_ps} not negative")
    quantile = q_inverse(target)
    a, b, c, d = eye_ratio / 2, abs(offset), noise, slope * jitter_ps
    square = a ** 2 - (quantile * d) ** 2
    if square <= 0:
        raise BudgetError(f"jitter alone holds the eye below Q^-1 = {quantile:.3f} at any amplitude")
    root = (a * b) ** 2 - square * (b ** 2 - (quantile * c) ** 2)
    return float((a * b + math.sqrt(root)) / square)


def check_figures(values, names, source="budget inputs"):
    """The named values as floats; a name missing or a value that is not a finite number fails."""
    checked = {}
    for name in names:
        if name not in values:
            raise BudgetError(f"{source}: no '{name}'")
        try:
            checked[name] = number(name, values[name])
        except FigureError as error:
            raise BudgetError(f"{source}: {error}") from None
    return checked


def read_figures(path, names):
    """The named 'name = number' lines of a file; a name missing, repeated or not a finite number fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror or error}") from None
    try:
        found = named_figures(text, names)
    except FigureError as error:
        raise BudgetError(f"{path}: {error}") from None
    return check_figures(found, names, path)


def read_spectrum(path):
    """Frequency, output and input noise density columns of the noise deck's table."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror or error}") from None
    if not lines or lines[0] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise BudgetError(f"{path}: no header 'frequency onoise_spectrum inoise_spectrum'")
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise BudgetError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3:
        raise BudgetError(f"{path}: fewer than two rows of three values")
    if not np.all(np.isfinite(data)) or np.any(data[:, 2] <= 0):
        raise BudgetError(f"{path}: a density is not finite, or an input density is not positive")
    return data[:, 0], data[:, 1], data[:, 2]


def evaluate(frequency, output_density, input_density, inputs, jitter_ps=CLOCK_JITTER_PS):
    """Budget figures at the sampler input, referred to the source by the midband gain.

    inputs holds the linear model's eye height and its steepest slope at the sampling instant at the sampler
    input per mVppd of source amplitude, and the sampler's offset and aperture.
    """
    if not frequency[0] <= GAIN_HZ <= frequency[-1]:
        raise BudgetError(f"the noise spectrum does not reach {GAIN_HZ:g} Hz")
    if inputs["eye_per_mvppd"] <= 0 or inputs["sampler_aperture_ps"] < 0:
        raise BudgetError("the linear eye must be open and the aperture not negative")
    gain = float(np.interp(GAIN_HZ, frequency, output_density / input_density))
    tau = inputs["sampler_aperture_ps"] * APERTURE_TO_TAU * 1e-12
    output_mv = integrated_noise(frequency, output_density, tau) * 1e3
    eye_ratio = inputs["eye_per_mvppd"] / gain
    slope = inputs["slope_per_mvppd"] / gain
    offset = inputs["sampler_offset_mv"] / gain
    noise = output_mv / gain
    return {
        "budget_gain_db": 20 * math.log10(gain),
        "input_noise_uvrms": noise * 1e3,
        "output_noise_mvrms": output_mv,
        "clock_jitter_ps": jitter_ps,
        "linear_eye_ratio": eye_ratio,
        "sensitivity_mvppd": sensitivity(eye_ratio, noise, slope, jitter_ps, offset),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/budget.py",
                                     description="Gain and noise budget: amplitude for an estimated 1e-12.")
    parser.add_argument("--spectrum", required=True, help="noise.dat of the noise deck")
    parser.add_argument("--inputs", required=True, help=f"file of 'name = number' lines: {', '.join(INPUT_NAMES)}")
    parser.add_argument("--jitter-ps", type=float, default=CLOCK_JITTER_PS,
                        help=f"rms clock jitter at the latch (default {CLOCK_JITTER_PS})")
    args = parser.parse_args(argv)
    try:
        figures = evaluate(*read_spectrum(args.spectrum), read_figures(args.inputs, INPUT_NAMES), args.jitter_ps)
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

OUTPUT = Path(__file__).resolve().parent / "channel.sp"

Z0 = 50.0
SECTIONS = 20
# the skin branches add about 10 ps of group delay below 5 GHz, so the ladder itself is set shorter
LADDER_DELAY = 47e-12
LINE_DELAY = 25e-12
DC_RESISTANCE = 2.0
LOSS_TANGENT = 0.02
TARGET_LOSS_DB = 3.0
TARGET_FREQ = 5e9

# branch poles, spread over the fit band
SKIN_POLES = 0.125e9 * 4.0 ** np.arange(6)
DIELECTRIC_POLES = 0.2e9 * 5.0 ** np.arange(5)
FIT_FREQ = np.logspace(np.log10(100e6), np.log10(50e9), 200)

PLATE = 154e-15
ESD = 46e-15


class LadderError(Exception):
    pass


@dataclass
class Ladder:
    """Element values of one half section (series) and one shunt, in ohm, henry and farad."""

    r0: float
    l0: float
    skin_r: np.ndarray
    skin_l: np.ndarray
    c0: float
    dielectric_r: np.ndarray
    dielectric_c: np.ndarray


def skin_branches(skin_ohm_at_1ghz):
    """Parallel RL branches in series whose sum follows Rs (1 + j) sqrt(f / 1 GHz) over the fit band."""
    model = np.array([(1j * FIT_FREQ / pole) / (1 + 1j * FIT_FREQ / pole) for pole in SKIN_POLES]).T
    target = (1 + 1j) * np.sqrt(FIT_FREQ / 1e9)
    weight = 1 / np.abs(target)
    matrix = np.vstack([(model.real.T * weight).T, (model.imag.T * weight).T])
    resistance, _ = nnls(matrix, np.concatenate([target.real * weight, target.imag * weight]))
    keep = resistance > 0
    resistance = resistance[keep] * skin_ohm_at_1ghz
    return resistance, resistance / (2 * np.pi * SKIN_POLES[keep])


def dielectric_branches(capacitance, loss_tangent):
    """Series RC branches whose conductance follows 2 pi f C tan(delta) over the fit band."""
    tau = 1 / (2 * np.pi * DIELECTRIC_POLES)
    omega = 2 * np.pi * FIT_FREQ
    model = np.array([omega**2 * t / (1 + (omega * t) ** 2) for t in tau]).T
    target = omega * capacitance * loss_tangent
    weight = 1 / target
    branch_c, _ = nnls((model.T * weight).T, target * weight)
    keep = branch_c > 0
    return tau[keep] / branch_c[keep], branch_c[keep]


def build(skin_ohm_at_1ghz, loss_tangent=LOSS_TANGENT):
    halves = 2 * SECTIONS
    inductance = Z0 * LADDER_DELAY
    capacitance = LADDER_DELAY / Z0
    skin_r, skin_l = skin_branches(skin_ohm_at_1ghz / halves)
    section_c = capacitance / SECTIONS
    dielectric_r, dielectric_c = dielectric_branches(section_c, loss_tangent)
    return Ladder(
        r0=DC_RESISTANCE / halves,
        l0=inductance / halves,
        skin_r=skin_r,
        skin_l=skin_l,
        c0=section_c,
        dielectric_r=dielectric_r,
        dielectric_c=dielectric_c,
    )


def rounded(ladder):
    """The values as they are written to the deck, four significant digits."""
    def four(values):
        return np.array([float(f"{value:.4g}") for value in np.atleast_1d(values)])

    return Ladder(
        r0=four(ladder.r0)[0], l0=four(ladder.l0)[0], skin_r=four(ladder.skin_r), skin_l=four(ladder.skin_l),
        c0=four(ladder.c0)[0], dielectric_r=four(ladder.dielectric_r), dielectric_c=four(ladder.dielectric_c),
    )


def s21(ladder, freq):
    """Transmission of the ladder between 50 ohm ports (the ideal line behind it only adds delay)."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    branch = sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in zip(ladder.skin_r, ladder.skin_l))
    series = ladder.r0 + 1j * omega * ladder.l0 + branch
    shunt = 1j * omega * ladder.c0 + sum(
        1j * omega * c / (1 + 1j * omega * r * c) for r, c in zip(ladder.dielectric_r, ladder.dielectric_c))

    one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)
    half = np.array([[one, series], [zero, one]])
    middle = np.array([[one, zero], [shunt, one]])
    total = np.array([[one, zero], [zero, one]])
    for _ in range(SECTIONS):
        for part in (half, middle, half):
            total = np.einsum("ijn,jkn->ikn", total, part)
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(ladder, freq=TARGET_FREQ):
    return float(-20 * np.log10(np.abs(s21(ladder, np.array([freq]))[0])))


def design():
    """The ladder whose skin term puts the loss at 5 GHz on the target."""
    def error(skin):
        return loss_db(build(skin)) - TARGET_LOSS_DB

    low, high = 1e-3, 40.0
    if error(low) >= 0 or error(high) <= 0:
        raise LadderError("the skin term cannot reach the target loss")
    return build(brentq(error, low, high, xtol=1e-9))


def spice(value):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e3, "k"), (1.0, "")):
        if suffix == "" or (scale < 1 and abs(value) < scale * 1e3) or (scale > 1 and abs(value) >= scale):
            return f"{value / scale:.4g}{suffix}"
    raise LadderError(f"no spice form for {value}")


def deck_text(ladder):
    exact = rounded(ladder)
    half = ["r0 in n1 " + spice(exact.r0), "l0 n1 n2 " + spice(exact.l0)]
    nodes = [f"n{index}" for index in range(2, 2 + len(exact.skin_r))] + ["out"]
    for index, (r, l) in enumerate(zip(exact.skin_r, exact.skin_l), start=1):
        half.append(f"r{index} {nodes[index - 1]} {nodes[index]} {spice(r)}")
        half.append(f"l{index} {nodes[index - 1]} {nodes[index]} {spice(l)}")
    shunt = [f"c0 node 0 {spice(exact.c0)}"]
    for index, (r, c) in enumerate(zip(exact.dielectric_r, exact.dielectric_c), start=1):
        shunt.append(f"rd{index} node d{index} {spice(r)}")
        shunt.append(f"cd{index} d{index} 0 {spice(c)}")
    sections = [f"x{index} {'in' if index == 1 else f's{index - 1}'} s{index} channel_section"
                for index in range(1, SECTIONS + 1)]
    lines = [
        "* package trace and pad plate",
        "* written by benches/channel_ladder.py; edit the script, not this file",
        f"* {SECTIONS} sections, {DC_RESISTANCE:g} ohm at dc, skin term fitted for {TARGET_LOSS_DB:g} dB at "
        f"{TARGET_FREQ / 1e9:g} GHz, tan delta {LOSS_TANGENT:g}",
        "",
        ".subckt channel_half in out", *half, ".ends channel_half",
        "",
        ".subckt channel_shunt node", *shunt, ".ends channel_shunt",
        "",
        ".subckt channel_section in out", "xa in mid channel_half", "xc mid channel_shunt",
        "xb mid out channel_half", ".ends channel_section",
        "",
        ".subckt channel_line in out", *sections,
        "",
        f"* the ladder carries the loss and {LADDER_DELAY * 1e12:g} ps, the ideal line the rest of the delay",
        f"tdelay s{SECTIONS} 0 out 0 z0={Z0:g} td={LINE_DELAY * 1e12:g}p rel=10",
        ".ends channel_line",
        "",
        ".subckt channel inp inn outp outn", "xp inp outp channel_line", "xn inn outn channel_line", ".ends channel",
        "",
        f"* plate only, the esd diodes add {ESD * 1e15:g} fF at 1.5 V",
        ".subckt padcap pad gnd", f"cplate pad gnd {spice(PLATE)}", ".ends padcap",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/channel_ladder.py")
    parser.add_argument("--out", default=str(OUTPUT), help="deck to write")
    arguments = parser.parse_args(argv)
    try:
        ladder = design()
    except LadderError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(deck_text(ladder))
    print(f"loss_db_5ghz = {loss_db(rounded(ladder)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

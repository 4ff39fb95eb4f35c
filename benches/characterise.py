#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import deckparts, integrator  # noqa: E402
from tools import lanemeasure, prbs, spicerun  # noqa: E402

PARALLEL = 2
UNIT_PS = 1e12 / prbs.BIT_RATE
SOURCE_HALF_EDGE_PS = 16.5

# dc sweeps and fits
STAGES = 4
STAGE_NODES = [("pad", "o1"), ("e1", "s2"), ("e2", "o3"), ("e3", "o4")]
LINEAR_SHARE = 0.1
# the dc sweeps carry the simulator's tolerance, so a tiny step back is not a fold
MONOTONIC_SLACK = 1e-3
SATURATION_DRIVE = 2.0
POLE_FIT_GHZ = 40.0
GROUP_DELAY_GHZ = (1.0, 10.0)

# loop
SUM_POINTS = 41
LOOP_INPUT_MV = [0, 2, 4, 6, 8, 10, 13, 16, 20, 25, 30, 40, 50, 65, 80, 100, 125, 150]
LOOP_POLE_LIMIT_HZ = 2e6
LOOP_CAP_HZ = 1e6
HOLD_RESISTOR_OHM = 1e9
# the code that the other decks hold
BALANCED_CODE = 32

# rectifier levels: differential peak of a 2.5 GHz square wave at stage 2's collectors
SD_LEVELS_MV = [0, 15, 30, 45, 60, 80, 110, 160, 300]
SD_HOLD_NS = 12.0
SD_STEP_MV = 40.0
SD_STEP_HOLD_NS = 20.0
SD_PERIOD_PS = 400.0
SD_EDGE_PS = 25.0
SD_AVERAGE_NS = 0.8
SD_FILTER_LEVEL = 5
SD_FILTER_SPACING_NS = 2.0
SD_BLOCK_FIT_NS = (2.0, 15.0)
SD_THRESHOLD_MV = 0.5

# sampler copies, each taking its data step at its own time against the same clock
SAMPLER_COPIES = 16
SAMPLER_SPAN_PS = 60.0
SAMPLER_STEP_MV = 280.0
SAMPLER_EDGE_PS = 20.0
SAMPLER_CLOCK_PHASE_PS = 200.0
SAMPLER_EXPECTED_PS = 2.0
SAMPLER_SETTLE_PS = 80.0

# front end with PRBS7 through the channel, and the ladder's own pulse
LANE_LEAD_IN_NS = 0.3
LANE_BITS = 30
LANE_SETTLE_NS = 0.5
PULSE_EMF_MV = 20.0
PULSE_START_PS = 100.0
PULSE_CURSORS = 13
PULSE_STEP_PS = 1.0
# The real termination moves by up to 15 % over the resistor corners and the pads add 200 fF, so the pad's
# pulse is held to the ladder's own in its area within 10 %, and in its peak per area and its peak time.
PULSE_CHECK_AREA_PCT = 10.0
PULSE_CHECK_SHAPE_PCT = 5.0
PULSE_CHECK_SHIFT_PS = 10.0
# first guess of the bit's time from the source to the samplers (channel peak and chain), so that the samplers
# decide inside the eye; the figures do not depend on it
ARRIVAL_GUESS_PS = 180.0

# deserializer, driven at the sampler input
DESER_LEAD_IN_NS = 0.05
# the first word after the release is the cleared register, and at the slow corners the second can hold
# samples from before the release, so the run covers a third
DESER_RELEASE_NS = 0.2
DESER_STOP_NS = 10.5
DESER_LEVEL_MV = 280.0
DESER_STREAM_SHIFT = 31
DESER_MAX_DELAY_NS = 8.0
# the least delay that the model accepts: 32 bits to the last decision and half a word period
UNCHARACTERISED_DESER_PS = 32 * UNIT_PS + 1600.0
WORD_SPREAD_PS = 5.0


class CharacteriseError(Exception):
    pass


def deck_text(template, header, netlist, fills=None):
    """The template's title line, then the corner's models and cells, the hierarchy, the channel and the body."""
    text = (ROOT / "benches" / template).read_text()
    for key, value in (fills or {}).items():
        text = text.replace(f"@{key}@", value)
    left = sorted(set(re.findall(r"@\w+@", text)))
    if left:
        raise CharacteriseError(f"{template}: unfilled {' '.join(left)}")
    title, _, body = text.partition("\n")
    parts = [title, f'.include "{header}"', f'.include "{netlist}"', deckparts.hierarchy_text(deckparts.SLICE)]
    parts.append(deckparts.bench_parts())
    parts.append(body)
    return "\n".join(parts)


def check_log(name, text, returncode, marker):
    try:
        spicerun.check_log(text, name, returncode, marker)
    except spicerun.SpiceError as error:
        tail = "\n".join(text.splitlines()[-15:])
        raise CharacteriseError(f"{error}\n{tail}") from None


def run_decks(folder, decks):
    """Run (name, text, marker) decks, PARALLEL at a time, and return each log's text by name."""
    folder = Path(folder)
    logs, pending, running = {}, list(decks), []
    while pending or running:
        while pending and len(running) < PARALLEL:
            name, text, marker = pending.pop(0)
            (folder / f"{name}.sp").write_text(text)
            stream = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT)
            running.append((name, marker, process, stream))
        name, marker, process, stream = running.pop(0)
        process.wait()
        stream.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        try:
            check_log(name, text, process.returncode, marker)
        except CharacteriseError as error:
            text = retry_start(folder, name, marker, error)
        logs[name] = text
    return logs


def retry_start(folder, name, marker, error):
    """Run a deck whose operating point failed from noopiter once more from plain Newton iterations."""
    deck = (folder / f"{name}.sp").read_text()
    if "noopiter" not in deck:
        raise error
    try:
        return spicerun.run(folder, f"{name}_start1", deck.replace("noopiter", "itl1=5000 itl6=500"), marker)
    except spicerun.SpiceError as second:
        raise CharacteriseError(f"{error}; from plain Newton iterations too: {second}") from None


def table(folder, name):
    try:
        return lanemeasure.read_table(Path(folder) / name)
    except lanemeasure.MeasureError as error:
        raise CharacteriseError(str(error)) from None


def sweep_table(folder, name):
    """A dc sweep table as a Table in the order of its sweep; a sweep may run downward."""
    path = Path(folder) / name
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror or error}") from None
    if len(lines) < 3:
        raise CharacteriseError(f"{path}: {max(len(lines) - 1, 0)} rows, at least 2 needed")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: rows do not match the {len(names)} columns of the header, or hold a value "
                                "that is not finite")
    if data[-1, 0] < data[0, 0]:
        data = data[::-1]
    return lanemeasure.Table(str(path), names, data)


def echoed(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise CharacteriseError(f"'{name}' printed {len(found)} times, once expected")
    value = float(found[0])
    if not np.isfinite(value):
        raise CharacteriseError(f"'{name}' is {found[0]}")
    return value


def pwl_ns(times, volts, scale=1.0):
    pairs = [f"{time:.4f}n {scale * volt:.6g}" for time, volt in zip(times, volts)]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# stimuli

def nrz_drive(bits, amplitude_mvppd, lead_in_ns):
    """Corner points (ns, V) of the positive side of NRZ bits whose first edge is as long as the others.

    Each side swings amplitude_mvppd / 2 either way, so the differential emf is +/- amplitude_mvppd, and
    the source is exactly a sum of one-bit trapezoids, one for each bit, each edge centred on a bit boundary.
    """
    edge = prbs.RISE_20_80 / 0.6 * 1e9
    level = amplitude_mvppd / 2e3
    unit = UNIT_PS / 1e3
    times, volts = [0.0], [0.0]
    previous = 0.0
    for index, bit in enumerate(bits):
        value = level if bit else -level
        if value != previous:
            start = lead_in_ns + index * unit
            times += [start - edge / 2, start + edge / 2]
            volts += [previous, value]
        previous = value
    times.append(lead_in_ns + len(bits) * unit)
    volts.append(previous)
    return times, volts


def pulse_drive():
    """Corner points (ns, V) of the positive side of one bit of PULSE_EMF_MV differential emf."""
    edge = prbs.RISE_20_80 / 0.6 * 1e9
    start, end = PULSE_START_PS / 1e3, PULSE_START_PS / 1e3 + UNIT_PS / 1e3
    level = PULSE_EMF_MV / 2e3
    return [0.0, start - edge / 2, start + edge / 2, end - edge / 2, end + edge / 2], [0.0, 0.0, level, level, 0.0]


def sd_drive():
    """Corner points (ns, V) of the positive side: the square-wave staircase, then a dc step."""
    times, volts = [0.0], [0.0]
    half = SD_PERIOD_PS / 2e3
    edge = SD_EDGE_PS / 1e3
    for index, level in enumerate(SD_LEVELS_MV):
        start = index * SD_HOLD_NS
        amplitude = level / 2e3
        for cycle in range(int(round(SD_HOLD_NS / (2 * half)))):
            for part, sign in ((0, 1.0), (1, -1.0)):
                edge_start = start + (2 * cycle + part) * half
                times += [edge_start + 1e-3, edge_start + edge]
                volts += [volts[-1], sign * amplitude]
        times.append(start + SD_HOLD_NS - 1e-3)
        volts.append(volts[-1])
    step_start = len(SD_LEVELS_MV) * SD_HOLD_NS
    times += [step_start, step_start + edge, step_start + SD_STEP_HOLD_NS]
    volts += [0.0, SD_STEP_MV / 2e3, SD_STEP_MV / 2e3]
    return times, volts, step_start + SD_STEP_HOLD_NS


def sampler_steps():
    """Data step time (ps) of each copy, spread around the expected latch clock crossing."""
    centre = SAMPLER_CLOCK_PHASE_PS + SOURCE_HALF_EDGE_PS + SAMPLER_EXPECTED_PS
    return centre + np.linspace(-SAMPLER_SPAN_PS / 2, SAMPLER_SPAN_PS / 2, SAMPLER_COPIES)


def sampler_copies():
    lines, vectors = [], []
    half = SAMPLER_STEP_MV / 2e3 / 2
    for index, step in enumerate(sampler_steps()):
        start, end = step - SAMPLER_EDGE_PS / 2, step + SAMPLER_EDGE_PS / 2
        positive = f"pwl(0 {-half} {start:.3f}p {-half} {end:.3f}p {half})"
        negative = f"pwl(0 {half} {start:.3f}p {half} {end:.3f}p {-half})"
        lines += [
            f"rckp{index} ckgp ckp{index} 50",
            f"rckn{index} ckgn ckn{index} 50",
            f"xclk{index} ckp{index} ckn{index} clkp{index} clkn{index} vbn vbnh vcc 0 clk_buf",
            f"cwclkp{index} clkp{index} 0 45f",
            f"cwclkn{index} clkn{index} 0 45f",
            f"vdp{index} sdp{index} dcm {positive}",
            f"vdn{index} sdn{index} dcm {negative}",
            f"rdp{index} sdp{index} dp{index} 114",
            f"rdn{index} sdn{index} dn{index} 114",
            f"xsamp{index} dp{index} dn{index} clkp{index} clkn{index} rp{index} rn{index} fp{index} fn{index} vbn vcc 0 samplers",
        ]
        vectors += [f"v(clkp{index})-v(clkn{index})", f"v(rp{index})-v(rn{index})", f"v(xsamp{index}.mrp)-v(xsamp{index}.mrn)"]
    return "\n".join(lines), " ".join(vectors)


def deser_bits(count):
    """Bit 4k + r is PRBS7 bit k + 31 r, so that eight bits of one stream name their stream and position.

    Every 7-bit window of PRBS7 occurs once in its period, and shifts of 31 keep the four streams apart
    over the few words that a run holds.
    """
    sequence = prbs.prbs7(prbs.PERIOD)
    return [sequence[(index // 4 + DESER_STREAM_SHIFT * (index % 4)) % prbs.PERIOD] for index in range(count)]


def deser_clock_phase(clock_delay_ps, centre_ps):
    """Clock source phase that puts the latch decision in the middle of the bits at the sampler input."""
    decision = DESER_LEAD_IN_NS * 1e3 + UNIT_PS / 2
    return (decision - centre_ps - clock_delay_ps - SOURCE_HALF_EDGE_PS) % (2 * UNIT_PS)


# fits

def limiting_fit(x, y):
    """Small-signal gain, limited swing (half the output span), input offset and tanh misfit (% of swing)."""
    order = np.argsort(x)
    x, y = np.asarray(x)[order], np.asarray(y)[order]
    if np.any(np.diff(y) < -MONOTONIC_SLACK * np.ptp(y)):
        raise CharacteriseError("transfer is not monotonic")
    high, low = y.max(), y.min()
    swing = (high - low) / 2
    middle = (high + low) / 2
    if swing <= 0:
        raise CharacteriseError("transfer has no output span")
    crossing = float(np.interp(middle, y, x))
    near = np.abs(y - middle) < LINEAR_SHARE * swing
    if np.count_nonzero(near) < 5:
        raise CharacteriseError("fewer than five points in the linear region")
    gain = float(np.polyfit(x[near], y[near], 1)[0])
    # the sweep must drive the stage well past its limit on both sides, where tanh(2) is 96 %
    if gain * min(crossing - x[0], x[-1] - crossing) < SATURATION_DRIVE * swing:
        raise CharacteriseError("transfer does not limit within the sweep")
    model = middle + swing * np.tanh(gain * (x - crossing) / swing)
    misfit = float(np.sqrt(np.mean((model - y) ** 2)) / swing * 100)
    return gain, float(swing), crossing, misfit


def two_pole_fit(frequency, response):
    """Time constants (s) of two real poles that best match response / response[0] up to POLE_FIT_GHZ."""
    keep = frequency <= POLE_FIT_GHZ * 1e9
    omega = 2 * np.pi * frequency[keep]
    target = response[keep] / response[0]
    grid = np.concatenate([[0.0], np.geomspace(0.1e-12, 50e-12, 240)])
    first, second = np.meshgrid(grid, grid, indexing="ij")
    first, second = first.ravel(), second.ravel()
    ordered = first >= second
    first, second = first[ordered], second[ordered]
    model = 1 / ((1 + 1j * omega[None, :] * first[:, None]) * (1 + 1j * omega[None, :] * second[:, None]))
    errors = np.sum(np.abs(model - target[None, :]) ** 2, axis=1)
    best = int(np.argmin(errors))
    return float(first[best]), float(second[best]), float(np.sqrt(errors[best] / len(omega)))


def group_delay(frequency, response):
    """Mean group delay (s) over GROUP_DELAY_GHZ."""
    phase = np.unwrap(np.angle(response))
    keep = (frequency >= GROUP_DELAY_GHZ[0] * 1e9) & (frequency <= GROUP_DELAY_GHZ[1] * 1e9)
    if np.count_nonzero(keep) < 3:
        raise CharacteriseError("too few ac points for a group delay")
    return float(-np.polyfit(2 * np.pi * frequency[keep], phase[keep], 1)[0])


def fit_pulse(time, pad, bits, amplitude_mvppd, lead_in_s, cursors=PULSE_CURSORS, step_s=PULSE_STEP_PS * 1e-12):
    """Pad response (per volt of differential emf) to one bit of nrz_drive, from the bit's start.

    The pad is linear, so pad(t) = A * sum_k a_k h(t - lead_in - kT) with a_k = +/-1. At each phase of the bit
    the cursors h(phase + jT) are the least-squares solution over the bits of the run.
    """
    unit = 1 / prbs.BIT_RATE
    # the source holds its last bit after the run, which is that bit repeated
    symbols = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    rows = int(np.floor((time[-1] - lead_in_s) / unit))
    if rows < 2 * cursors:
        raise CharacteriseError(f"{rows} bits in the run, {2 * cursors} needed to fit {cursors} cursors")
    steps = int(round(unit / step_s))
    pulse = np.zeros(cursors * steps)
    matrix = np.zeros((rows, cursors))
    for row in range(rows):
        for cursor in range(cursors):
            if row - cursor >= 0:
                matrix[row, cursor] = symbols[min(row - cursor, len(symbols) - 1)]
    residual = 0.0
    for phase in range(steps):
        at = lead_in_s + phase * step_s + np.arange(rows) * unit
        samples = np.interp(at, time, pad) / (amplitude_mvppd * 1e-3)
        solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        pulse[phase + steps * np.arange(cursors)] = solution
        residual = max(residual, float(np.max(np.abs(matrix @ solution - samples))))
    return pulse, residual


# analyses

def chain_transfer(folder):
    """Stage and follower dc parameters, and the input-referred DAC table, from the dc sweeps."""
    sweeps = [sweep_table(folder, name) for name in ("dc_fine.dat", "dc_wide_pos.dat", "dc_wide_neg.dat")]
    columns = {name: np.concatenate([sweep.column(name) for sweep in sweeps]) for name in
               ["pad", "o1", "e1", "s2", "e2", "o3", "e3", "o4", "e4"]}
    params, figures = {}, {}
    for stage, (source, target) in enumerate(STAGE_NODES, start=1):
        try:
            gain, swing, crossing, misfit = limiting_fit(columns[source], columns[target])
        except CharacteriseError as error:
            raise CharacteriseError(f"stage {stage}: {error}") from None
        figures[f"stage{stage}_dc_gain"] = gain
        params[f"stage{stage}_swing_mv"] = swing * 1e3
        figures[f"stage{stage}_offset_mv"] = crossing * 1e3
        figures[f"stage{stage}_tanh_misfit_pct"] = misfit

    codes = table(folder, "codes.dat").column("o1")
    if len(codes) != 64:
        raise CharacteriseError(f"codes.dat holds {len(codes)} codes, 64 expected")
    dac = codes / figures["stage1_dc_gain"] * 1e3
    steps = np.diff(dac) / ((dac[-1] - dac[0]) / 63)
    figures.update(dac_lsb_mv=(dac[-1] - dac[0]) / 63, dac_step_min_lsb=steps.min(), dac_step_max_lsb=steps.max())
    return params, {"dac_mv": dac}, figures


def stage_dynamics(folder, params):
    """Gain at 100 MHz and two poles of each stage, gain and group delay of each follower, all with real loads.

    Self-heating lowers the gain above the thermal corner, so the data path takes the ac gain, not the dc slope.
    """
    data = table(folder, "ac.dat")
    frequency = data.time
    figures = {}
    for stage in range(1, STAGES + 1):
        response = data.column(f"stage{stage}_re") + 1j * data.column(f"stage{stage}_im")
        first, second, misfit = two_pole_fit(frequency, response)
        params[f"stage{stage}_gain"] = float(np.abs(response[0]))
        params[f"stage{stage}_pole1_ps"] = first * 1e12
        params[f"stage{stage}_pole2_ps"] = second * 1e12
        figures[f"stage{stage}_pole_misfit"] = misfit
        magnitude = np.abs(response) / np.abs(response[0])
        below = np.flatnonzero(magnitude < 1 / np.sqrt(2))
        if len(below) == 0:
            raise CharacteriseError(f"stage {stage} keeps its gain up to {frequency[-1] / 1e9:g} GHz")
        figures[f"stage{stage}_bw_ghz"] = float(frequency[below[0]] / 1e9)
        follower = data.column(f"follower{stage}_re") + 1j * data.column(f"follower{stage}_im")
        params[f"follower{stage}_gain"] = float(np.abs(follower[0]))
        params[f"follower{stage}_delay_ps"] = max(group_delay(frequency, follower) * 1e12, 0.0)
    return figures


def loop_transfer(folder, log, stage1_gain, vddl):
    """Sum pair and window against the integrator, the loop amplifier's current, rails, integrator and input pole."""
    control = table(folder, "loop_ctl.dat")
    ctl = control.column("ctl") * 1e3
    o1 = control.column("o1")
    added = (o1 - np.interp(0.0, ctl, o1)) / stage1_gain * 1e3
    points = np.linspace(ctl[0], ctl[-1], SUM_POINTS)
    high = lanemeasure.crossings(ctl, control.column("hi"), vddl / 2, True)
    low = lanemeasure.crossings(ctl, control.column("lo"), vddl / 2, False)
    if len(high) != 1 or len(low) != 1:
        raise CharacteriseError(f"window: ofs_hi rises {len(high)} times and ofs_lo falls {len(low)} times "
                                "over the integrator sweep, once each expected")

    drive = table(folder, "loop_gm.dat")
    drive_mv, current_ua = drive.column("vin") * 1e3, drive.column("iout") * 1e6
    inputs = np.array(sorted({sign * value for value in LOOP_INPUT_MV for sign in (-1, 1)}), dtype=float)
    if inputs[0] < drive_mv.min() or inputs[-1] > drive_mv.max():
        raise CharacteriseError("loop amplifier sweep is narrower than its table")
    near = np.abs(drive_mv) < 5

    ac = table(folder, "loop_ac.dat")
    frequency = ac.time
    gm = ac.column("gm_re") + 1j * ac.column("gm_im")
    phase = np.unwrap(np.angle(gm / gm[0]))
    pole = lanemeasure.crossings(frequency, -phase, np.pi / 4, True)
    if len(pole) == 0 or pole[0] > LOOP_POLE_LIMIT_HZ:
        raise CharacteriseError(f"the loop amplifier shows no input pole below {LOOP_POLE_LIMIT_HZ / 1e6:g} MHz")
    admittance = 1 / (ac.column("z_re") + 1j * ac.column("z_im"))
    at = int(np.argmin(np.abs(frequency - LOOP_CAP_HZ)))
    cap = float(admittance[at].imag / (2 * np.pi * frequency[at]))
    leak = float(admittance[0].real - 1 / HOLD_RESISTOR_OHM)
    if cap <= 0 or leak <= 0:
        raise CharacteriseError(f"integrator of {cap:.3g} F with a leak of {leak:.3g} S")

    params = {
        "win_hi_mv": float(high[0]), "win_lo_mv": float(low[0]),
        "loop_cap_pf": cap * 1e12, "loop_leak_mohm": 1e-6 / leak,
        "loop_input_pole_ns": float(1e9 / (2 * np.pi * pole[0])),
        "loop_rail_hi_mv": echoed(log, "rail_hi") * 1e3, "loop_rail_lo_mv": echoed(log, "rail_lo") * 1e3,
    }
    tables = {
        "sum_ctl_mv": points, "sum_mv": np.interp(points, ctl, added),
        "loop_input_mv": inputs, "loop_current_ua": np.interp(inputs, drive_mv, current_ua),
    }
    figures = {"loop_offset_mv": float(np.interp(0.0, -current_ua, drive_mv)),
               "loop_gm_ua_per_mv": float(-np.polyfit(drive_mv[near], current_ua[near], 1)[0]),
               "sum_range_pos_mv": float(added.max()), "sum_range_neg_mv": float(added.min())}
    return params, tables, figures


def edge_area(folder, header, netlist, vddl, vin_mvppd):
    """ef4's area at each data edge (mV ps) beyond the model's tanh chain, from its average with balanced data,
    and that average (mV)."""
    try:
        average_mv, edges = integrator.balanced_average(folder, header, netlist, vddl, BALANCED_CODE, vin_mvppd,
                                                        report=lambda line: None)
    except integrator.IntegratorError as error:
        raise CharacteriseError(f"balanced data: {error}") from None
    if edges < 1:
        raise CharacteriseError("the balanced pattern holds no edge")
    period_ps = 2 * prbs.PERIOD * UNIT_PS
    return average_mv * period_ps / edges, average_mv


def rectifier(folder, vddl):
    """Rectifier curve against the square wave's peak, its filter and dc block, and the comparator's thresholds."""
    data = table(folder, "sd.dat")
    time, rect = data.time, data.column("rect") * 1e3

    # three equally spaced points of the step into SD_FILTER_LEVEL give its time constant without its end value
    start = SD_FILTER_LEVEL * SD_HOLD_NS * 1e-9
    first, second, third = np.interp(start + np.arange(3) * SD_FILTER_SPACING_NS * 1e-9, time, rect)
    if not (second - first) > (third - second) > 0:
        raise CharacteriseError("rectifier filter step does not settle like a low-pass")
    filter_ns = SD_FILTER_SPACING_NS / np.log((second - first) / (third - second))

    # each level's end value, extrapolated from two averages over whole periods of the square wave
    decay = np.exp(-SD_FILTER_SPACING_NS / filter_ns)
    curve = []
    for index in range(len(SD_LEVELS_MV)):
        end = (index + 1) * SD_HOLD_NS * 1e-9
        means = []
        for stop in (end - SD_FILTER_SPACING_NS * 1e-9, end):
            keep = (time > stop - SD_AVERAGE_NS * 1e-9) & (time <= stop)
            means.append(float(np.mean(rect[keep])))
        curve.append((means[1] - decay * means[0]) / (1 - decay))
    curve = np.array(curve)
    if np.any(np.diff(curve) <= 0):
        raise CharacteriseError("rectifier output does not rise with every level")

    step = len(SD_LEVELS_MV) * SD_HOLD_NS * 1e-9
    block = np.abs(data.column("block"))
    keep = (time > step + SD_BLOCK_FIT_NS[0] * 1e-9) & (time < step + SD_BLOCK_FIT_NS[1] * 1e-9) & (block > 1e-4)
    if np.count_nonzero(keep) < 10:
        raise CharacteriseError("dc block step decays too fast to fit")

    # the downward sweep is read in rising order, in which the release is a rise as well
    up, down = sweep_table(folder, "sd_up.dat"), sweep_table(folder, "sd_down.dat")
    rise = lanemeasure.crossings(up.time * 1e3, up.column("rampraw"), vddl / 2, True, 0.1 * vddl)
    fall = lanemeasure.crossings(down.time * 1e3, down.column("rampraw"), vddl / 2, True, 0.1 * vddl)
    if len(rise) != 1 or len(fall) != 1:
        raise CharacteriseError(f"comparator sweeps assert {len(rise)} and release {len(fall)} times, once each expected")
    params = {"sd_filter_ns": float(filter_ns),
              "sd_block_ns": float(-1e9 / np.polyfit(time[keep], np.log(block[keep]), 1)[0]),
              "sd_assert_mv": float(rise[0]), "sd_release_mv": float(fall[0])}

    # The comparator is slow at a few mV of overdrive, so a level that it did not assert at within its hold
    # raises the assert threshold to that level. Every level that asserted must still lie above it.
    states = [float(np.interp((index + 1) * SD_HOLD_NS * 1e-9, time, data.column("raw"))) > vddl / 2
              for index in range(len(curve))]
    quiet = [value for value, state in zip(curve, states) if not state]
    if quiet and max(quiet) > params["sd_assert_mv"]:
        params["sd_assert_mv"] = float(max(quiet))
    for index, (value, state) in enumerate(zip(curve, states)):
        if state and value < params["sd_assert_mv"] - SD_THRESHOLD_MV:
            raise CharacteriseError(f"sd_raw is 1 at level {SD_LEVELS_MV[index]} mV ({value:.1f} mV against "
                                    f"an assert threshold of {params['sd_assert_mv']:.1f} mV)")
    if not any(states):
        raise CharacteriseError("sd_raw never asserts on the staircase")
    return params, {"sd_level_mv": np.array(SD_LEVELS_MV, dtype=float), "sd_rect_mv": curve}


def sampler_timing(folder):
    """Decision instant and aperture of sampler_r against its latch clock's rising crossing.

    The decision instant is the data step time at which the slave's output, 20 ps after the crossing, passes
    zero. The aperture is the step time from 10 to 90 % of the master's output at the crossing.
    """
    data = table(folder, "sampler.dat")
    steps = sampler_steps() * 1e-12
    crossings, decided, held = [], [], []
    for index in range(len(steps)):
        clock = data.column(f"v(clkp{index})-v(clkn{index})")
        edges = lanemeasure.crossings(data.time, clock, 0.0, True, lanemeasure.CML_HYSTERESIS)
        edges = edges[edges > steps[0] - 50e-12]
        if len(edges) == 0:
            raise CharacteriseError(f"sampler copy {index}: no latch clock edge")
        crossings.append(edges[0])
        decided.append(np.interp(edges[0] + SAMPLER_SETTLE_PS * 0.25e-12, data.time,
                                 data.column(f"v(rp{index})-v(rn{index})")))
        held.append(np.interp(edges[0], data.time, data.column(f"v(xsamp{index}.mrp)-v(xsamp{index}.mrn)")))
    crossing = float(np.mean(crossings))
    decided, held = np.array(decided), np.array(held)
    flips = np.flatnonzero(np.sign(decided[1:]) != np.sign(decided[:-1]))
    if len(flips) != 1 or decided[0] < 0:
        raise CharacteriseError("sampler decision does not flip once from the new to the old bit across the copies")
    k = flips[0]
    instant = steps[k] + decided[k] / (decided[k] - decided[k + 1]) * (steps[k + 1] - steps[k])
    low, high = held[-1], held[0]

    def step_at(level):
        # the first copy, in step order, whose held output has fallen below level
        below = np.flatnonzero(held < level)
        if len(below) == 0 or below[0] == 0:
            raise CharacteriseError("the master's output does not fall across the copies")
        k = below[0] - 1
        return steps[k] + (held[k] - level) / (held[k] - held[k + 1]) * (steps[k + 1] - steps[k])

    ten, ninety = step_at(high - 0.1 * (high - low)), step_at(low + 0.1 * (high - low))
    # the schematic's latches are symmetric, so their offset is zero until mismatch is drawn
    params = {"sampler_centre_ps": (instant - crossing) * 1e12, "sampler_aperture_ps": abs(ninety - ten) * 1e12,
              "sampler_offset_mv": 0.0}
    return params, {"sampler_clock_delay_ps": (crossing - (SAMPLER_CLOCK_PHASE_PS + SOURCE_HALF_EDGE_PS) * 1e-12) * 1e12}


def lane_timing(folder, bits, amplitude_mvppd):
    """The pad's pulse, data delays to stage 2 and stage 4 and the clock delay to the latches.

    The delays are lanemeasure's, which the lane applies to its own transistor waveforms. The pad's pulse is
    fitted to the PRBS7 run and checked against the ladder's own pulse between 50 ohm ports.
    """
    data = table(folder, "lane.dat")
    settle = LANE_LEAD_IN_NS + LANE_SETTLE_NS
    try:
        stage4 = lanemeasure.data_delay(data.time, data.column("pad"), data.column("o4"), settle_ns=settle)
        stage2 = lanemeasure.data_delay(data.time, data.column("pad"), data.column("s2"), settle_ns=settle)
        clock = lanemeasure.clock_delay(data.time, data.column("clock"), data.column("latch"), settle_ns=settle)
    except lanemeasure.MeasureError as error:
        raise CharacteriseError(f"lane.dat: {error}") from None

    pulse, residual = fit_pulse(data.time, data.column("pad"), bits, amplitude_mvppd, LANE_LEAD_IN_NS * 1e-9)
    ladder_time = data.time - PULSE_START_PS * 1e-12
    ladder = data.column("ladder") / (PULSE_EMF_MV * 1e-3)
    grid = np.arange(len(pulse)) * PULSE_STEP_PS * 1e-12
    area = np.trapezoid(pulse, grid) / np.trapezoid(ladder[ladder_time >= 0], ladder_time[ladder_time >= 0])
    area_pct = (area - 1) * 100
    shape_pct = (pulse.max() / ladder.max() / area - 1) * 100
    shift = float((grid[np.argmax(pulse)] - ladder_time[np.argmax(ladder)]) * 1e12)
    if abs(area_pct) > PULSE_CHECK_AREA_PCT or abs(shape_pct) > PULSE_CHECK_SHAPE_PCT or abs(shift) > PULSE_CHECK_SHIFT_PS:
        raise CharacteriseError(f"pad pulse differs from the ladder's own by {area_pct:.2f} % in area, {shape_pct:.2f} % "
                                f"in peak per area and {shift:.1f} ps in peak time")
    params = {"data_delay_ps": stage4.mean_ps, "clock_delay_ps": clock.mean_ps,
              "channel_pulse_step_ps": PULSE_STEP_PS, "channel_peak_ps": float(grid[np.argmax(pulse)] * 1e12)}
    figures = {"data_delay_s2_ps": stage2.mean_ps, "clock_delay_rising_ps": clock.rising_ps,
               "clock_delay_falling_ps": clock.falling_ps, "channel_shape_vs_ladder_pct": shape_pct,
               "channel_area_vs_ladder_pct": area_pct, "channel_fit_residual_mv_per_v": residual * 1e3,
               "channel_shift_vs_ladder_ps": shift}
    return params, {"channel_pulse": pulse}, figures


def word_delays(time, latch, words, ck312, vddl, centre_ps, first_bit_s, release_s):
    """Delay (s) from the latch decision of each word's first bit to the clk312 edge that presents it.

    words holds the tree outputs q0 to q7, earliest bit first. A decision samples the serial bit whose
    middle lies nearest to it, counting from first_bit_s. A word is matched to the bits of deser_bits
    decided within DESER_MAX_DELAY_NS before its edge, and a word that matches no bit position, or more
    than one, is skipped.
    """
    unit = UNIT_PS * 1e-12
    decisions = lanemeasure.both_crossings(time, latch, lanemeasure.CML_HYSTERESIS) + centre_ps * 1e-12
    indices = np.round((decisions - first_bit_s - unit / 2) / unit).astype(int)
    bits = np.array(deser_bits(int(time[-1] / unit) + 64))
    edges = lanemeasure.crossings(time, ck312, vddl / 2, True, 0.1 * vddl)
    delays = []
    for edge in edges[edges > release_s]:
        word = [int(np.interp(edge, time, values) > vddl / 2) for values in words]
        recent = (decisions < edge) & (decisions > edge - DESER_MAX_DELAY_NS * 1e-9) & (indices >= 0)
        sampled = set(indices[recent].tolist())
        matches = [first for first in sorted(sampled) if first + 28 in sampled
                   and all(bits[first + 4 * j] == word[j] for j in range(len(word)))]
        if len(matches) == 1:
            delays.append(edge - decisions[indices == matches[0]][0])
    return np.array(delays)


def deser_timing(folder, vddl, centre_ps):
    data = table(folder, "deser.dat")
    delays = word_delays(data.time, data.column("latch"), [data.column(f"q{j}") for j in range(8)],
                         data.column("ck312"), vddl, centre_ps, DESER_LEAD_IN_NS * 1e-9, DESER_RELEASE_NS * 1e-9)
    if len(delays) == 0:
        edges = lanemeasure.crossings(data.time, data.column("ck312"), vddl / 2, True, 0.1 * vddl)
        period = f"{np.mean(np.diff(edges)) * 1e9:.3g} ns" if len(edges) > 1 else "none"
        raise CharacteriseError(f"no tree word after the reset release matches the bits sampled "
                                f"({len(edges)} clk312 edges, period {period}, 3.2 ns expected)")
    if np.ptp(delays) * 1e12 > WORD_SPREAD_PS:
        raise CharacteriseError(f"word delays spread by {np.ptp(delays) * 1e12:.1f} ps")
    return {"deser_delay_ps": float(np.mean(delays) * 1e12)}, {"deser_words": len(delays)}


# parameter file

SCALARS = [
    "channel_pulse_step_ps", "channel_peak_ps",
    *[f"stage{k}_{name}" for k in range(1, STAGES + 1) for name in ("gain", "swing_mv", "pole1_ps", "pole2_ps")],
    *[f"follower{k}_{name}" for k in range(1, STAGES + 1) for name in ("gain", "delay_ps")],
    "loop_cap_pf", "loop_leak_mohm", "loop_input_pole_ns", "loop_rail_hi_mv", "loop_rail_lo_mv",
    "loop_edge_area_mv_ps", "win_hi_mv", "win_lo_mv", "sd_block_ns", "sd_filter_ns", "sd_assert_mv", "sd_release_mv",
    "sampler_offset_mv", "sampler_centre_ps", "sampler_aperture_ps", "clock_delay_ps", "data_delay_ps", "deser_delay_ps",
]
TABLES = ["dac_mv", "sum_ctl_mv", "sum_mv", "loop_input_mv", "loop_current_ua", "sd_level_mv", "sd_rect_mv", "channel_pulse"]


def write_params(path, params, tables, note):
    """Scalars first, one 'name value' a line, then tables as 'name count values', so that the model's scans stay short."""
    missing = [name for name in SCALARS if name not in params] + [name for name in TABLES if name not in tables]
    if missing:
        raise CharacteriseError(f"parameters missing: {' '.join(missing)}")
    for name in SCALARS:
        if not np.isfinite(params[name]):
            raise CharacteriseError(f"parameter {name} is {params[name]}")
    lines = [f"# {note}"] + [f"{name} {params[name]:.9g}" for name in SCALARS]
    for name in TABLES:
        values = np.asarray(tables[name], dtype=float)
        if not np.all(np.isfinite(values)):
            raise CharacteriseError(f"table {name} holds a value that is not finite")
        lines.append(f"{name} {len(values)} " + " ".join(f"{value:.9g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Scalars and tables of a parameter file, checked for every name the model reads."""
    params, tables = {}, {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror or error}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] in TABLES:
                count = int(fields[1])
                values = np.array([float(value) for value in fields[2:]])
                if len(values) != count:
                    raise ValueError(f"{count} values announced, {len(values)} given")
                tables[fields[0]] = values
            elif len(fields) == 2:
                params[fields[0]] = float(fields[1])
            else:
                raise ValueError("expected 'name value'")
        except ValueError as error:
            raise CharacteriseError(f"{path}:{number}: {error}") from None
    missing = [name for name in SCALARS if name not in params] + [name for name in TABLES if name not in tables]
    if missing:
        raise CharacteriseError(f"{path}: missing {' '.join(missing)}")
    return params, tables


def characterise(folder, header, netlist, corner_env=None, vin_mvppd=25.0, deser=True):
    """Characterise the blocks at the corner of header and netlist, write the model's parameter file into folder
    and return its path. corner_env maps SIGNOFF_VDDL (default os.environ).

    The deserializer deck takes about half of the CPU time. With deser=False it is left out, and the model
    presents each word on the first clk312 edge that leaves half a word period after its last bit's decision.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = os.environ if corner_env is None else corner_env
    if "SIGNOFF_VDDL" not in environment:
        raise CharacteriseError("SIGNOFF_VDDL is not set")
    vddl = float(environment["SIGNOFF_VDDL"])
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise CharacteriseError(f"{path} does not exist")

    def deck(name, **fills):
        return name, deck_text(f"{name}.sp", header, netlist, fills), f"{name.split('_', 1)[1]}_done = 1"

    # dc transfer first, for the common modes that the sampler and rectifier decks are driven at
    logs = run_decks(folder, [deck("char_chain"), deck("char_loop")])
    params, tables, figures = chain_transfer(folder)
    s2_cm, o4_cm = echoed(logs["char_chain"], "s2_cm"), echoed(logs["char_chain"], "o4_cm")
    loop_params, loop_tables, loop_figures = loop_transfer(folder, logs["char_loop"], figures["stage1_dc_gain"], vddl)
    params.update(loop_params)
    tables.update(loop_tables)
    figures.update(loop_figures)
    params["loop_edge_area_mv_ps"], figures["balanced_ef4_mv"] = edge_area(folder / "balanced", header, netlist,
                                                                          vddl, vin_mvppd)

    copies, vectors = sampler_copies()
    sampler_stop = SAMPLER_CLOCK_PHASE_PS + SOURCE_HALF_EDGE_PS + SAMPLER_EXPECTED_PS + SAMPLER_SPAN_PS + SAMPLER_SETTLE_PS + 100
    times, volts, sd_stop = sd_drive()
    logs.update(run_decks(folder, [
        deck("char_sampler", CLOCK_PHASE=f"{SAMPLER_CLOCK_PHASE_PS}", O4_CM=f"{o4_cm:.6f}", COPIES=copies,
             VECTORS=vectors, STOP=f"{sampler_stop:.1f}p"),
        deck("char_sd", S2_CM=f"{s2_cm:.6f}", DRIVE_P=pwl_ns(times, volts), DRIVE_N=pwl_ns(times, volts, -1.0),
             STOP=f"{sd_stop}n"),
    ]))
    sampler_params, sampler_figures = sampler_timing(folder)
    params.update(sampler_params)
    figures.update(sampler_figures)
    sd_params, sd_tables = rectifier(folder, vddl)
    params.update(sd_params)
    tables.update(sd_tables)

    bits = prbs.prbs7(LANE_BITS)
    source_times, source_volts = nrz_drive(bits, vin_mvppd, LANE_LEAD_IN_NS)
    pulse_times, pulse_volts = pulse_drive()
    decision = LANE_LEAD_IN_NS * 1e3 + ARRIVAL_GUESS_PS
    phase = (decision - params["sampler_centre_ps"] - sampler_figures["sampler_clock_delay_ps"]
             - SOURCE_HALF_EDGE_PS) % (2 * UNIT_PS)
    data_times, data_volts = nrz_drive(deser_bits(int(DESER_STOP_NS * 1e3 / UNIT_PS) + 2), DESER_LEVEL_MV, DESER_LEAD_IN_NS)
    deser_phase = deser_clock_phase(sampler_figures["sampler_clock_delay_ps"], params["sampler_centre_ps"])
    decks = [deck("char_deser", O4_CM=f"{o4_cm:.6f}", DATA_P=pwl_ns(data_times, data_volts),
                  DATA_N=pwl_ns(data_times, data_volts, -1.0), CLOCK_PHASE=f"{deser_phase:.2f}",
                  RELEASE=f"{DESER_RELEASE_NS}", RELEASE_END=f"{DESER_RELEASE_NS + 0.05}", STOP=f"{DESER_STOP_NS}n")]
    logs.update(run_decks(folder, (decks if deser else []) + [
        deck("char_lane", SOURCE_P=pwl_ns(source_times, source_volts), SOURCE_N=pwl_ns(source_times, source_volts, -1.0),
             PULSE_P=pwl_ns(pulse_times, pulse_volts), PULSE_N=pwl_ns(pulse_times, pulse_volts, -1.0),
             CLOCK_PHASE=f"{phase:.2f}", STOP=f"{LANE_LEAD_IN_NS + LANE_BITS * UNIT_PS / 1e3:.3f}n"),
    ]))
    figures.update(stage_dynamics(folder, params))
    lane_params, lane_tables, lane_figures = lane_timing(folder, bits, vin_mvppd)
    params.update(lane_params)
    tables.update(lane_tables)
    figures.update(lane_figures)
    if deser:
        deser_params, deser_figures = deser_timing(folder, vddl, params["sampler_centre_ps"])
        params.update(deser_params)
        figures.update(deser_figures)
    else:
        params["deser_delay_ps"] = UNCHARACTERISED_DESER_PS
        figures["deser_words"] = 0

    note = f"written by benches/characterise.py from {header.name} and {netlist.name}, vin {vin_mvppd:g} mVppd"
    path = write_params(folder / "slice_model.params", params, tables, note)
    read_params(path)
    (folder / "characterise.figures").write_text(
        "\n".join(f"{name} = {value:.6g}" for name, value in sorted({**params, **figures}.items())) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/characterise.py",
                                     description="Characterise the slice's blocks at one corner for the real-number model.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="leaf cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vddl", type=float, default=None, help="1.2 V supply of the corner (default $SIGNOFF_VDDL)")
    parser.add_argument("--vin-mvppd", type=float, default=25.0, help="amplitude of the PRBS7 transient (default 25)")
    parser.add_argument("--no-deser", action="store_true", help="leave out the deserializer deck (about half the CPU time)")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist or not args.folder:
        parser.error("give --header, --netlist and --folder, or run through signoff")
    environment = dict(os.environ)
    if args.vddl is not None:
        environment["SIGNOFF_VDDL"] = str(args.vddl)
    try:
        path = characterise(args.folder, args.header, args.netlist, environment, args.vin_mvppd, not args.no_deser)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print((Path(args.folder) / "characterise.figures").read_text(), end="")
    print(f"params = {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

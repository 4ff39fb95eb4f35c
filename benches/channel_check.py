#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "channel_loss.png"

Z0 = 50.0
FREQ_STEP = 100e6
FREQ_MAX = 100e9
POINTS = int(round(FREQ_MAX / FREQ_STEP))

# one bit with 25 ps 20-80 % edges, drawn as linear ramps
BIT = 100e-12
EDGE = 25e-12 / 0.6
START = 100e-12
TSTOP = 2e-9
TIME_STEP = 0.5e-12


class CheckError(Exception):
    pass


def read_columns(path, ncols):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"missing result file {path}")
    if not path.read_text().strip():
        raise CheckError(f"empty result file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CheckError(f"unreadable result file {path}: {error}") from error
    if data.shape[1] != ncols:
        raise CheckError(f"{path} has {data.shape[1]} columns, expected {ncols}")
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path} holds values that are not finite")
    return data


def build_network(freq, s11, s21, s12, s22):
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0)


def port_sparams(v_near, v_far):
    """Reflection and transmission for a source of 1 V EMF, so the incident wave is 0.5 V."""
    return 2 * np.asarray(v_near) - 1, 2 * np.asarray(v_far)


def loss_db(freq, s21, at):
    index = int(np.argmin(np.abs(freq - at)))
    if not np.isclose(freq[index], at, rtol=1e-6):
        raise CheckError(f"no frequency point at {at:g} Hz")
    magnitude = abs(s21[index])
    if not np.isfinite(magnitude) or magnitude <= 0:
        raise CheckError("S21 is zero or not finite")
    return -20 * np.log10(magnitude)


def group_delay(freq, s21, fmin, fmax):
    band = (freq >= fmin) & (freq <= fmax)
    if band.sum() < 3:
        raise CheckError("too few points for the delay fit")
    phase = np.unwrap(np.angle(s21[band]))
    slope = np.polyfit(2 * np.pi * freq[band], phase, 1)[0]
    return -slope


def trapezoid_spectrum(freq, width, edge, start):
    centre = start + edge / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def check_grid(freq):
    if len(freq) < 4 or freq[0] != 0:
        raise CheckError("the grid must start at DC")
    steps = np.diff(freq)
    if not np.allclose(steps, steps[0], rtol=1e-6):
        raise CheckError("the grid must be uniform")
    return steps[0]


def pulse_from_s21(freq, s21, width, edge, start, dt):
    """Load voltage for a source of 1 V EMF behind the reference impedance."""
    step = check_grid(freq)
    period = 1 / step
    samples = int(round(period / dt))
    if samples < 2 * (len(freq) - 1):
        raise CheckError("time step too coarse for the grid")
    spectrum = np.zeros(samples // 2 + 1, dtype=complex)
    spectrum[: len(freq)] = s21 / 2 * trapezoid_spectrum(freq, width, edge, start)
    spectrum[0] = spectrum[0].real
    voltage = np.fft.irfft(spectrum, samples) * samples / period
    time = np.arange(samples) * period / samples
    return time, voltage


def pulse_error_pct(time_ref, volt_ref, time_sim, volt_sim):
    inside = (time_ref >= time_sim[0]) & (time_ref <= time_sim[-1])
    if inside.sum() < 10:
        raise CheckError("the two pulses do not overlap")
    reference = volt_ref[inside]
    peak = np.max(np.abs(reference))
    if not peak > 0:
        raise CheckError("reference pulse is zero")
    simulated = np.interp(time_ref[inside], time_sim, volt_sim)
    return 100 * np.max(np.abs(simulated - reference)) / peak


def make_deck(header, channel, workdir):
    width = BIT - EDGE
    return f"""channel s-parameters and pulse
.include {header}
.include {channel}

* forward, also the pulse
vfwd srcf 0 dc 0 ac 1 pulse(0 1 {START:g} {EDGE:g} {EDGE:g} {width:g} 10n)
rsf srcf inf {Z0:g}
xfwd inf outf channel_line
rlf outf 0 {Z0:g}

* reverse
vrev srcr 0 dc 0 ac 1
rsr srcr outr {Z0:g}
xrev inr outr channel_line
rlr inr 0 {Z0:g}

* dc
vdc srcd 0 dc 1
rsd srcd ind {Z0:g}
xdc ind outd channel_line
rld outd 0 {Z0:g}

.control
set wr_singlescale
op
wrdata {workdir}/dc.txt v(ind) v(outd)
ac lin {POINTS} {FREQ_STEP:g} {FREQ_MAX:g}
wrdata {workdir}/ac.txt v(inf) v(outf) v(outr) v(inr)
tran {TIME_STEP:g} {TSTOP:g} 0 {TIME_STEP:g}
wrdata {workdir}/tran.txt v(outf)
.endc
.end
"""


def run_ngspice(deck, workdir):
    path = Path(workdir) / "channel_check.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"ngspice did not run: {error}") from error
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        sys.stderr.write(log)
        raise CheckError(f"ngspice failed (exit {result.returncode})")
    return log


def simulate(header, workdir):
    run_ngspice(make_deck(header, CHANNEL, workdir), workdir)

    dc = read_columns(Path(workdir) / "dc.txt", 3)
    ac = read_columns(Path(workdir) / "ac.txt", 9)
    tran = read_columns(Path(workdir) / "tran.txt", 2)
    if len(ac) != POINTS:
        raise CheckError(f"ac run returned {len(ac)} points, expected {POINTS}")

    # the line is symmetric at dc, so one dc run gives all four terms
    s11_dc, s21_dc = port_sparams(dc[0, 1], dc[0, 2])
    s11, s21 = port_sparams(ac[:, 1] + 1j * ac[:, 2], ac[:, 3] + 1j * ac[:, 4])
    s22, s12 = port_sparams(ac[:, 5] + 1j * ac[:, 6], ac[:, 7] + 1j * ac[:, 8])
    freq = np.concatenate(([0.0], ac[:, 0]))
    network = build_network(
        freq,
        np.concatenate(([s11_dc], s11)),
        np.concatenate(([s21_dc], s21)),
        np.concatenate(([s21_dc], s12)),
        np.concatenate(([s11_dc], s22)),
    )
    return network, tran[:, 0], tran[:, 1]


def plot_loss(network, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = network.f
    s21_db = network.s_db[:, 1, 0]
    shown = freq <= 20e9
    mark = int(np.argmin(np.abs(freq - 5e9)))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq[shown] / 1e9, s21_db[shown])
    axes.plot(freq[mark] / 1e9, s21_db[mark], "o")
    axes.annotate(f"{s21_db[mark]:.2f} dB", (freq[mark] / 1e9, s21_db[mark]), textcoords="offset points", xytext=(8, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loss and pulse check of the package trace model")
    parser.add_argument("header", nargs="?", help="corner header to include (default: $SIGNOFF_HEADER)")
    parser.add_argument("--plot", default=str(PLOT), help="loss plot to write")
    args = parser.parse_args(argv)

    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        print("channel_check: no corner header given", file=sys.stderr)
        return 2

    try:
        with tempfile.TemporaryDirectory() as workdir:
            network, time_sim, volt_sim = simulate(Path(header).resolve(), workdir)

        freq = network.f
        s21 = network.s[:, 1, 0]
        loss = loss_db(freq, s21, 5e9)
        delay = group_delay(freq, s21, FREQ_STEP, 5e9)
        return_loss = -np.max(network.s_db[(freq > 0) & (freq <= 20e9), 0, 0])
        time_ref, volt_ref = pulse_from_s21(freq, s21, BIT, EDGE, START, TIME_STEP)
        shown = time_ref <= TSTOP
        error = pulse_error_pct(time_ref[shown], volt_ref[shown], time_sim, volt_sim)
        figures = [loss, delay, return_loss, error]
        if not np.all(np.isfinite(figures)):
            raise CheckError("a figure is not finite")
        plot_loss(network, args.plot)
    except CheckError as failure:
        print(f"channel_check: {failure}", file=sys.stderr)
        return 1

    print(f"loss_db_5ghz = {loss:.3f}")
    print(f"delay_ps = {delay * 1e12:.1f}")
    print(f"return_loss_db_20ghz = {return_loss:.1f}")
    print(f"pulse_peak_v = {np.max(volt_ref[shown]):.4f}")
    print(f"pulse_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

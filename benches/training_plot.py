#!/usr/bin/env python3
"""Draw the trim code, the window flags and the sequencer's state of one logic bench run against time
(doc/training_trace.png is made by this script from the dark_nominal run)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic import STATES, parse_run  # noqa: E402
from search_table import BenchError  # noqa: E402


def read_trace(path):
    """The run in a closed-loop log, with its code and flag trace and its state trace."""
    path = Path(path)
    run = parse_run(path.stem, path.read_text())
    if not run.codes:
        raise BenchError(f"{path}: no code and flag trace, the log is from an older testbench")
    for label, times in (("state", [entry["time_us"] for entry in run.states]),
                         ("code", [time_us for time_us, *_ in run.codes])):
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise BenchError(f"{path}: the {label} trace runs backwards in time")
    return run


def steps(events, end_us):
    """Times and values of a piecewise-constant signal from (time, value) events, held until end_us."""
    if not events:
        raise BenchError("no events to draw")
    times = [time_us for time_us, _ in events]
    values = [value for _, value in events]
    times.append(max(end_us, times[-1]))
    values.append(values[-1])
    return times, values


def draw(run, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    last = max(run.states[-1]["time_us"], run.codes[-1][0])
    end_us = last * 1.05
    code = steps([(time_us, value) for time_us, value, _, _ in run.codes], end_us)
    high = steps([(time_us, hi) for time_us, _, hi, _ in run.codes], end_us)
    low = steps([(time_us, lo) for time_us, _, _, lo in run.codes], end_us)
    state = steps([(entry["time_us"], entry["state"]) for entry in run.states], end_us)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 5.5), dpi=90, sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 1.2, 2]})
    top.step(*code, where="post", color="tab:blue", linewidth=1.0)
    top.set_ylim(-2, 65)
    top.set_yticks([0, 16, 32, 48, 63])
    top.set_ylabel("trim code")
    top.set_title(title)

    # ofs_lo drawn below ofs_hi
    middle.step(high[0], [value + 1.5 for value in high[1]], where="post", color="tab:red", linewidth=1.0)
    middle.step(low[0], low[1], where="post", color="tab:green", linewidth=1.0)
    middle.set_yticks([0, 1, 1.5, 2.5])
    middle.set_yticklabels(["", "ofs_lo", "", "ofs_hi"])
    middle.set_ylim(-0.3, 2.8)

    shown = sorted(set(state[1]))
    bottom.step(*state, where="post", color="black", linewidth=1.0)
    bottom.set_yticks(shown)
    bottom.set_yticklabels([STATES.get(value, str(value)) for value in shown])
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, end_us)

    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code, window flags and state of a logic bench run")
    parser.add_argument("log", help="a closed-loop run's log, e.g. closed_loop/dark_nominal.log")
    parser.add_argument("--out", default="doc/training_trace.png")
    parser.add_argument("--title", default="dark bring-up on the model at tt, rx_ctrl RTL")
    args = parser.parse_args(argv)
    try:
        run = read_trace(args.log)
    except (BenchError, OSError) as error:
        sys.exit(f"error: {error}")
    draw(run, args.out, args.title)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

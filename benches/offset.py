#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sd as detect  # noqa: E402
from benches import trim as trimming  # noqa: E402
from tools import offset, prbs, sdsearch, spicerun  # noqa: E402

# coarse null sweep of the added offset current, then a fine one around the crossing
COARSE_UA = (-400, 400, 50)
FINE_HALF_UA = 30
FINE_STEP_UA = 5
NEAR_UA = 60
NEAR_STEP_UA = 2.5

# data transients: whole PRBS7 periods from AVERAGE_START, loop held
AMPLITUDE_MVPPD = 25
LEAD_IN = 0.2e-9
AVERAGE_START = 1.0e-9
PERIODS = 1
PERIOD = prbs.PERIOD / prbs.BIT_RATE
MAX_STEP_PS = 4

# added offsets tried first, from the null; the with-data point lies a few tenths of a mV below it
FIRST_STEPS_MV = (-1.0, 0.5)
MORE_STEPS = 3


def null_control(code, vddl, near):
    lines = [trimming.set_code(code), "alter vloop dc = 0"]
    if near:
        # near the found code's null, both halves from zero added offset, where the held chain converges best
        for name, sign in (("up", ""), ("down", "-")):
            lines += [
                f"dc iofs 0 {sign}{NEAR_UA}u {sign}{NEAR_STEP_UA}u",
                "let added = v(padp) - v(padn) - v(padp)[0] + v(padn)[0]",
                "let o4 = v(o4p) - v(o4n)",
                "set wr_singlescale",
                f"wrdata null_{name}.dat added o4",
                "destroy all",
            ]
        return "\n".join(lines)
    low, high, step = COARSE_UA
    if low % step or low >= 0 or high <= 0:
        raise offset.OffsetError("the coarse sweep must hold zero added offset")
    lines += [
        f"dc iofs {low}u {high}u {step}u",
        f"let padref = v(padp)[{-low // step}] - v(padn)[{-low // step}]",
        "set padref = \"$&padref\"",
        "let o4 = v(o4p) - v(o4n)",
        "meas dc icross when o4 = 0",
        f"let ilow = icross - {FINE_HALF_UA}u",
        f"let ihigh = icross + {FINE_HALF_UA}u",
        "set ilow = \"$&ilow\"",
        "set ihigh = \"$&ihigh\"",
        "destroy all",
        f"dc iofs $ilow $ihigh {FINE_STEP_UA}u",
        "let added = v(padp) - v(padn) - $padref",
        "let o4 = v(o4p) - v(o4n)",
        "set wr_singlescale",
        "wrdata null.dat added o4",
    ]
    return "\n".join(lines)


def null_sweep(folder, header, netlist, vddl, code, near):
    control = null_control(code, vddl, near)
    trimming.run_started(folder, "null", lambda start: trimming.afe_deck(header, netlist, vddl, control, start=start),
                         trimming.SWEEP_STARTS)
    if not near:
        return offset.read_columns(Path(folder) / "null.dat", 3)
    up = offset.read_columns(Path(folder) / "null_up.dat", 3)
    down = offset.read_columns(Path(folder) / "null_down.dat", 3)
    points = {current: (added, output) for current, added, output in [*zip(*down), *zip(*up)]}
    current = sorted(points)
    return current, [points[key][0] for key in current], [points[key][1] for key in current]


def data_average(folder, header, netlist, vddl, code, current, name, amplitude=AMPLITUDE_MVPPD):
    bits = math.ceil((AVERAGE_START + PERIODS * PERIOD - LEAD_IN) * prbs.BIT_RATE) + 2
    source = Path(folder) / "tia.inc"
    prbs.write_nrz_source(source, bits, amplitude, lead_in=LEAD_IN)
    stop = AVERAGE_START + PERIODS * PERIOD + 0.05e-9
    control = "\n".join([
        trimming.set_code(code),
        "alter vloop dc = 0",
        f"alter iofs dc = {current:.6e}",
        # gear integration stops on a time step too small at 800 mVppd
        "option method=trap xmu=0.49",
        # reltol 1e-3 moves a whole-period average by about 60 uV at ef4, 8 uV at the input, and saves a third
        "option reltol=1e-3",
        f"tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP_PS}p",
        "let e4 = v(xafe.e4p) - v(xafe.e4n)",
        "set wr_singlescale",
        f"wrdata {name}.dat e4",
    ])
    trimming.run_started(folder, name, lambda start: trimming.afe_deck(header, netlist, vddl, control, source, start),
                         trimming.TRANSIENT_STARTS)
    time, values = offset.read_columns(Path(folder) / f"{name}.dat", 2)
    mean, _ = offset.period_average(time, values, AVERAGE_START, PERIOD, PERIODS)
    return mean


def trim_sample(folder, header, netlist, vddl):
    found = trimming.trim(folder, header, netlist, vddl)
    print(f"sample code {found.code} edges {found.edges[0]} {found.edges[1]} status {found.status}")
    if found.status != "ok":
        raise offset.OffsetError(f"the trim search failed ({found.status})")
    return found


def residual_sample(folder, header, netlist, vddl, found):
    target, control = trimming.closed_point(Path(folder) / "table.dat", found.code)
    current, added, output = null_sweep(folder, header, netlist, vddl, found.code, True)
    x0 = offset.crossing(added, output)
    slope, intercept = offset.linear_fit(current, added)

    def average(x):
        # a transient's operating point that fails is tried once more 0.1 mV further out, which
        # keeps the bracket; the failure is printed and the point is never read
        for attempt, shift in enumerate((0.0, 0.1e-3 if x > x0 else -0.1e-3)):
            name = f"data{len(tried)}_{attempt}"
            try:
                return x + shift, data_average(folder, header, netlist, vddl, found.code, (x + shift - intercept) / slope, name)
            except offset.OffsetError as error:
                print(f"retry {name} ({spicerun.attempt_note(error)})")
        raise offset.OffsetError(f"no operating point for the data transients at {1e3 * x:.3f} mV")

    # step outward from the null until the with-data average brackets the target
    tried = []
    for step in FIRST_STEPS_MV:
        tried.append(average(x0 + step * 1e-3))
    for _ in range(MORE_STEPS):
        x = offset.next_offset(tried, target)
        if x is None:
            break
        tried.append(average(x))
    tried.sort()
    x_star, x0, residual = offset.residual([x for x, _ in tried], [a for _, a in tried], target, added, output)
    return x_star, x0, residual, target, control


# The limit transients run the real clock buffer and samplers on o4 with their clock held at one level by dc
# sources at the clock pads, so the samplers load o4 as in the lane without switching. Signal detect taps stage 2
# and never sees the clock, and a running 5 GHz clock would set the time step of every 42 ns run. A running clock
# was also tried on the stiff ss_hot samples, and they stopped as with the held one. The trim sweep and the
# residual decks have neither clock nor samplers. There 30 fF stand in for the samplers' data pairs, because a
# latch held in regeneration is bistable and failed the null sweep's operating point on a tt sample.
def limits_sample(folder, header, netlist, vddl, code):
    response = detect.Response(header, netlist, folder, code, vddl, detect.RELTOL)
    try:
        return sdsearch.check_limits(response)
    except sdsearch.SearchError as error:
        raise offset.OffsetError(f"signal-detect limits at code {code}: {error}") from None


def sensitivity(folder, header, netlist, vddl, amplitude):
    current, added, output = null_sweep(folder, header, netlist, vddl, 32, False)
    x0 = offset.crossing(added, output)
    slope, intercept = offset.linear_fit(current, added)
    step = amplitude / 25 * 1e-3
    averages = [data_average(folder, header, netlist, vddl, 32, (x - intercept) / slope, f"data{index}", amplitude)
                for index, x in enumerate((x0 - step, x0 + step))]
    return (averages[1] - averages[0]) / (2 * step)


def chain_offset(folder, header, netlist, vddl):
    _, added, output = null_sweep(folder, header, netlist, vddl, 32, False)
    return -offset.crossing(added, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="residual input offset and signal-detect limits of rx_afe on one mismatch sample")
    parser.add_argument("--chain-offset", action="store_true", help="only the chain's offset at code 32, loop held")
    parser.add_argument("--sensitivity", action="store_true", help="only the loop's sensitivity at $SIGNOFF_VIN_MVPPD")
    args = parser.parse_args(argv)
    try:
        folder = Path(trimming.environment("SIGNOFF_DIR"))
        header, netlist = trimming.environment("SIGNOFF_HEADER"), trimming.environment("SIGNOFF_NETLIST")
        vddl = float(trimming.environment("SIGNOFF_VDDL"))
        if args.chain_offset:
            print(f"chain_offset_mv = {1e3 * chain_offset(folder, header, netlist, vddl):.4f}")
            return 0
        if args.sensitivity:
            amplitude = float(trimming.environment("SIGNOFF_VIN_MVPPD"))
            print(f"average_per_mv = {sensitivity(folder, header, netlist, vddl, amplitude):.4f}")
            return 0
        # one trim serves both the residual and the signal-detect limits
        found = trim_sample(folder, header, netlist, vddl)
        x_star, x0, residual, target, control = residual_sample(folder, header, netlist, vddl, found)
        asserted, released, assert_ns, release_ns = limits_sample(folder, header, netlist, vddl, found.code)
    except offset.OffsetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {found.code}")
    print(f"trim_hi_fall_code = {found.edges[0]}")
    print(f"trim_lo_rise_code = {found.edges[1]}")
    print(f"loop_amp_offset_mv = {-1e3 * target:.4f}")
    print(f"loop_amp_offset_abs_mv = {1e3 * abs(target):.4f}")
    print(f"integrator_mv = {1e3 * control:.3f}")
    print(f"data_point_mv = {1e3 * x_star:.4f}")
    print(f"null_point_mv = {1e3 * x0:.4f}")
    print(f"residual_mv = {1e3 * residual:.4f}")
    print(f"residual_abs_mv = {1e3 * abs(residual):.4f}")
    print(f"sd_asserted_at_{sdsearch.LIMIT_ASSERT} = {int(asserted)}")
    print(f"sd_assert_time_ns = {assert_ns:.3f}")
    print(f"sd_released_at_{sdsearch.LIMIT_RELEASE} = {int(released)}")
    if release_ns is not None:
        print(f"sd_release_time_ns = {release_ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deckparts  # noqa: E402
import lane  # noqa: E402
from tools import clockmeasure, prbs, spicerun  # noqa: E402

# supplies, iref and the common modes rise together from zero, so the power-up starts from all zero. The bias
# core's start-up device takes 62 to 126 ns over the corners to bring vbn within 1 % of its final value, so the
# supplies count as settled at 150 ns.
RAMP_NS = 1.0
SETTLE_NS = 150.0

# 5 GHz clock, 300 mV a side at the pads, 33 ps from rail to rail (20 ps from 20 to 80 %)
CLOCK_AMPLITUDE = 0.3
CLOCK_PERIOD_PS = 200
CLOCK_EDGE_PS = 33
# the bits start on multiples of 100 ps, and a clock edge that starts 116 ps after a multiple of 200 ps puts the
# sampler clock crossings on the centres of the bits (as in the demux bench)
CLOCK_PHASE_PS = 116
CLOCK_START_NS = 155.0
RUN_PERIODS = 85
STILL_PERIODS = 100
RESTART_PERIODS = 90

# the power-up deck ends just before the clock starts, and the run deck goes on from its last point
HANDOVER_NS = 155.0
# rst_n crosses at 158.355 ns, 141 to 171 ps from the nearest falling ck25 edge at the four corners. At 158.24 ns
# it had come 48 ps after one at ss_hot, inside the measurement's 100 ps guard.
RESET_RELEASE_NS = 158.33
RELEASE_ON = "falling"
RELEASE_EDGES = 3
# Edges within 2 ns of the last clock edge still belong to it. ck312's last edge came 0.72 ns (ff_cold) to
# 1.19 ns (ss_hot) after the last pad edge, so a 1 ns guard counted it at ss_hot and ss_cold.
GUARD_NS = 2.0

# the line idles at zero until shortly before the clock starts
DATA_START_NS = 150.0
DATA_BITS = 650
DATA_MVPPD = 300.0
STREAM_ORDER = lane.STREAM_ORDER
STREAM_OFFSET_PS = lane.STREAM_OFFSET_PS
PROBES = ["vbn", *STREAM_ORDER, "ck25", *(f"q{index}" for index in range(8)), "ck312", "rst_n", "ckp", "ckn", "dp", "dn",
          "xcml.clkp", "xcml.clkn", "c2op", "c2on"]
POWERUP_DATA = "powerup.dat"
POWERUP_RAW = "powerup.raw"
RUN_DATA = "run.dat"


def shifted(times, values, offset):
    """Points of a pwl from offset on, moved back by offset, with the value at offset as the first point."""
    start = next(index for index, time in enumerate(times) if time > offset)
    fraction = (offset - times[start - 1]) / (times[start] - times[start - 1])
    first = values[start - 1] + fraction * (values[start] - values[start - 1])
    return [0.0, *(time - offset for time in times[start:])], [first, *values[start:]]


def pwl(times, values, offset=0.0):
    if offset:
        times, values = shifted(times, values, offset)
    return prbs.pwl_text(times, values, pairs_per_line=6)


def ramp(level, offset=0.0):
    return level if offset else f"pwl(0 0 {RAMP_NS}n {level})"


def clock_edges():
    """Start times in ps of the clock's rising and falling edges: a run, the still period, then the restart."""
    first = round(CLOCK_START_NS * 1000 / CLOCK_PERIOD_PS) * CLOCK_PERIOD_PS + CLOCK_PHASE_PS
    periods = [*range(RUN_PERIODS), *range(RUN_PERIODS + STILL_PERIODS, RUN_PERIODS + STILL_PERIODS + RESTART_PERIODS)]
    return [(first + CLOCK_PERIOD_PS * period, first + CLOCK_PERIOD_PS * period + CLOCK_PERIOD_PS // 2)
            for period in periods]


def clock_points(sign):
    """One side of the clock about its common mode: low after the ramp, high between each edge pair."""
    low, high = -sign * CLOCK_AMPLITUDE, sign * CLOCK_AMPLITUDE
    points = [(0, 0.0), (RAMP_NS * 1000, low)]
    for rise, fall in clock_edges():
        points += [(rise, low), (rise + CLOCK_EDGE_PS, high), (fall, high), (fall + CLOCK_EDGE_PS, low)]
    return [time * 1e-12 for time, _ in points], [level for _, level in points]


def data_points():
    return prbs.nrz_corners(prbs.prbs7(DATA_BITS), DATA_MVPPD, lead_in=DATA_START_NS * 1e-9)


def stop_ns():
    return clock_edges()[-1][1] / 1000 + 0.5


def word_loads(offset):
    # the capture flops' own supply rises with the others, so that no flop holds a state at the start
    static = "vvrtl vrtl 0 {vddl}"
    if static not in lane.WORD_LOADS:
        sys.exit("error: the lane's word loads no longer hold their supply line")
    return lane.WORD_LOADS.replace(static, f"vvrtl vrtl 0 {ramp('{vddl}', offset)}")


def deck(header, netlist, offset, control):
    """The bench from offset seconds on; the run deck has offset > 0 and starts from the power-up's last point."""
    clock_times, clock_volts = clock_points(1)
    data_times, data_volts = data_points()
    release = RESET_RELEASE_NS * 1e-9 - offset
    return f"""* clock stop and restart
.include "{header}"
.include "{netlist}"
{deckparts.hierarchy_text(["circuits/cml_deser.sp", "circuits/cmos_deser.sp"])}

* supplies and reference from zero
vvcc vcc 0 {ramp('{vdd}', offset)}
vvdd vdd 0 {ramp('{vddl}', offset)}
vvddt vddt 0 {ramp('{vddl}', offset)}
vvddq vddq 0 {ramp('{vddl}', offset)}
iiref 0 iref {ramp('100u', offset)}
riref iref 0 1meg
ciref iref 0 1p
xbias iref vbn vbnh vcas vcc vdd 0 bias

* prbs7 at collector level, 150 mV a side through 50 ohm
vdcm dcm 0 {ramp('{vdd-0.15}', offset)}
vdp sdp dcm {pwl(data_times, data_volts, offset)}
vdn sdn dcm {pwl(data_times, [-volt for volt in data_volts], offset)}
rdp sdp dp 50
rdn sdn dn 50

* 5 GHz clock through 50 ohm a side, common mode at the termination tap
vckcm ckcm 0 {ramp('{0.725*vdd}', offset)}
vckp ckgp ckcm {pwl(clock_times, clock_volts, offset)}
vckn ckgn ckcm {pwl(clock_times, [-volt for volt in clock_volts], offset)}
rckp ckgp ckp 50
rckn ckgn ckn 50

vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {{vddl}})

* slice from the samplers to tree 0
xcml dp dn ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser
xcmos bbp bbn abp abn bap ban aap aan c2op c2on rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck312
+ dd0 dd1 dd2 dd3 ck25 vbn vbnh vcc vdd vddt vddq 0 cmos_deser

* capture of the word
{word_loads(offset)}

* rshunt gives the trees' dynamic nodes a dc path, and the damped trapezoidal rule, KLU and reltol 1e-3 are the
* lane's
.option rshunt=1e9 noopiter method=trap xmu=0.49 klu
{control}
.end
"""


def powerup_control(probes):
    # With every source at zero the power-up needs no operating point. It runs with 20 ps steps at most, because
    # the clock is still. Only its last 5 ns are kept, the run deck's start among them.
    return f""".control
set wr_singlescale
set wr_vecnames
set numdgt=7
set filetype=ascii
option reltol=1e-3
tran 1p {HANDOVER_NS}n {SETTLE_NS}n 20p uic
wrdata {POWERUP_DATA} {probes}
write {POWERUP_RAW} all
.endc"""


def run_control(initial, probes):
    # A running clock needs the lane's 4 ps steps: with 20 ps the transient stopped at an HBT's self-heating node
    # 0.5 ns after the clock started, and with 5 ps steps forced by the clock source 0.8 ns after the release.
    return f"""{initial}
.control
set wr_singlescale
set wr_vecnames
set numdgt=7
option reltol=1e-3
tran 1p {stop_ns() - HANDOVER_NS:.3f}n 0 4p
wrdata {RUN_DATA} {probes}
.endc"""


def last_point(path):
    """The last point of an ASCII raw file, as a raw file of one point."""
    lines = Path(path).read_text(errors="replace").rstrip().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise spicerun.SpiceError(f"{path}: not an ASCII raw file with a variable list and values") from None
    block = lines[len(lines) - count:]
    if len(lines) - values < count or len(block[0].split()) != 2 or block[0].startswith("\t") or \
            any(not line.startswith("\t") for line in block[1:]):
        raise spicerun.SpiceError(f"{path}: the last point is incomplete")
    head = [("No. Points: 1" if line.startswith("No. Points:") else line) for line in lines[:values]]
    return "\n".join([*head, "0\t" + block[0].split()[1], *block[1:]]) + "\n"


def ngspice(folder, name, text):
    try:
        return spicerun.run(folder, name, text)
    except spicerun.SpiceError as error:
        sys.exit(f"error: ngspice {error}")


def main():
    header, netlist = deckparts.environment("SIGNOFF_HEADER"), deckparts.environment("SIGNOFF_NETLIST")
    folder = Path(deckparts.environment("SIGNOFF_DIR")).resolve()
    vddl = float(deckparts.environment("SIGNOFF_VDDL"))
    probes = " ".join(f"v({name})" for name in PROBES)

    for name in (POWERUP_DATA, POWERUP_RAW, RUN_DATA):
        (folder / name).unlink(missing_ok=True)
    ngspice(folder, "powerup", deck(header, netlist, 0.0, powerup_control(probes)))
    try:
        (folder / "handover.raw").write_text(last_point(folder / POWERUP_RAW))
        initial = spicerun.cards(spicerun.read_op(folder / "handover.raw"), ".ic")
    except (OSError, spicerun.SpiceError) as error:
        sys.exit(f"error: powerup: {error}")
    ngspice(folder, "run", deck(header, netlist, HANDOVER_NS * 1e-9, run_control(initial, probes)))

    edges = clock_edges()
    still_from, still_to = edges[RUN_PERIODS - 1][1], edges[RUN_PERIODS][0]
    arguments = [
        str(folder / POWERUP_DATA), "--then", str(folder / RUN_DATA), "--then-at-ns", f"{HANDOVER_NS:g}",
        "--vdd", str(vddl), "--order", ",".join(STREAM_ORDER),
        "--settle-ns", str(SETTLE_NS), "--guard-ns", str(GUARD_NS), "--offset-ps", str(STREAM_OFFSET_PS),
        "--clock-pad", "ckp,ckn", "--min-still-ns", f"{(still_to - still_from) / 2000:g}", "--bias", "vbn",
        "--release-on", RELEASE_ON, "--release-edges", str(RELEASE_EDGES),
    ]
    return clockmeasure.main(arguments)


if __name__ == "__main__":
    sys.exit(main())

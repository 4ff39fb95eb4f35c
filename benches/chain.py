#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deckparts  # noqa: E402
import op_extremes  # noqa: E402
from tools import lanemeasure, prbs  # noqa: E402
from tools.lanemeasure import MeasureError  # noqa: E402


BITS = 150
SETTLE_NS = 3.0
STOP_NS = prbs.LEAD_IN * 1e9 + BITS * 0.1

# the lane's clock phase and trim code
CLOCK_PHASE_PS = 30.0
TRIM_CODE = 32

# sampler_r's output and the retimed output of sampler_f both change after a rising clock crossing, so both
# are read 120 ps later. The retimed bit is the earlier of the two.
STREAMS = [("xcml.gp", "xcml.gn"), ("xcml.rp", "xcml.rn")]
CLOCK = ("xcml.clkp", "xcml.clkn")
READ_OFFSET_PS = 120.0
EYE = ("o4p", "o4n")

# the blocks that the signal-detect voltages are taken from
HBT_BLOCKS = ("xrect.", "xsd.")
CONDUCTING_VBE = op_extremes.CONDUCTING_VBE

CML_HYSTERESIS = lanemeasure.CML_HYSTERESIS


@dataclass
class StreamResult:
    bit_errors: int
    bits_compared: int
    bits_sampled: int
    rotation: int
    inverted_errors: int


def differential(table, pair):
    return table.column(pair[0]) - table.column(pair[1])


def compare_streams(table, streams, clock, offset_ps, settle_ns):
    """Read each differential stream offset_ps after every rising clock crossing, merge and align once.

    Bit 2k+i of the merged stream is the k-th reading of streams[i].
    """
    if len(streams) < 2 or len({tuple(pair) for pair in streams}) != len(streams):
        raise MeasureError("give at least two distinct stream pairs")
    drive = differential(table, clock)
    edges = lanemeasure.crossings(table.time, drive, 0.0, True, CML_HYSTERESIS)
    instants = edges + offset_ps * 1e-12
    instants = instants[lanemeasure.in_window(table, instants, settle_ns)]
    if len(instants) == 0:
        raise MeasureError("no rising clock crossing after the settle time")

    readings = [np.interp(instants, table.time, differential(table, pair)) > 0 for pair in streams]
    merged = np.array(readings, dtype=int).T.reshape(-1)
    alignment = lanemeasure.align_prbs(merged)
    return StreamResult(
        bit_errors=alignment.errors,
        bits_compared=min(len(merged), prbs.PERIOD),
        bits_sampled=len(merged),
        rotation=alignment.rotation,
        inverted_errors=alignment.inverted_errors,
    )


def clock_swing_mv(table, clock, settle_ns):
    """Least peak-to-peak swing of the two clock lines after the settle time, single-ended, in mV."""
    keep = table.time >= settle_ns * 1e-9
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no clock samples after the settle time")
    swings = [np.ptp(table.column(name)[keep]) for name in clock]
    return min(swings) * 1e3


def hbt_devices(listing, prefixes):
    """Collector, base and emitter nodes of the npn13G2 instances under the given prefixes."""
    devices = [device for device in op_extremes.read_hbts(listing) if device.name.startswith(prefixes)]
    if not devices:
        raise MeasureError(f"{listing}: no npn13G2 under {', '.join(prefixes)}")
    return devices



def hbt_extremes(table, devices, settle_ns, conducting_vbe=CONDUCTING_VBE):
    """Highest vce, lowest vce of a conducting device and highest vbc over the run after the settle time.

    Returns a dict of figure to (value, device name).
    """
    keep = table.time >= settle_ns * 1e-9
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples after the settle time")

    def node(name):
        if name in ("0", "gnd"):
            return np.zeros(np.count_nonzero(keep))
        return table.column(f"v({name})")[keep]

    worst = {"vce_max": None, "vce_min": None, "vbc_max": None}
    for device in devices:
        collector, base, emitter = (node(name) for name in device.nodes)
        vce = collector - emitter
        vbc = base - collector
        conducting = base - emitter > conducting_vbe
        candidates = {"vce_max": (vce.max(), True), "vbc_max": (vbc.max(), True)}
        if conducting.any():
            candidates["vce_min"] = (vce[conducting].min(), False)
        for name, (value, highest) in candidates.items():
            current = worst[name]
            if current is None or (value > current[0] if highest else value < current[0]):
                worst[name] = (float(value), device.name)
    if worst["vce_min"] is None:
        raise MeasureError(f"no npn13G2 conducts (vbe above {conducting_vbe} V) after the settle time")
    return worst


def deck(header, netlist, source, control):
    return f"""* chain and samplers
.include "{header}"
.include "{netlist}"
{deckparts.hierarchy_text(deckparts.WITH_SAMPLERS)}
{deckparts.bench_parts()}
.include "{source}"

{deckparts.SUPPLIES}

{deckparts.CHANNEL}

* trim code and loop
{deckparts.trim_sources(TRIM_CODE)}
vloop loop_en 0 {{vddl}}

* 5 GHz clock, 50 ohm a side, common mode at the clock termination's tap
vckcm ckcm 0 {{0.725*vdd}}
vckp ckgp ckcm pulse(-0.3 0.3 {CLOCK_PHASE_PS}p 33p 33p 67p 200p)
vckn ckgn ckcm pulse(0.3 -0.3 {CLOCK_PHASE_PS}p 33p 33p 67p 200p)
rckp ckgp ckp 50
rckn ckgn ckn 50

* chain, signal detect, samplers, retime, div2 and demultiplexers
xafe padp padn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp
xcml o4p o4n ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser

* converters with a tree input each, as the demultiplexers' load
xcv0 bbp bbn dd0 vbn vbnh vcc vdd 0 c2c
xcv1 abp abn dd1 vbn vbnh vcc vdd 0 c2c
xcv2 bap ban dd2 vbn vbnh vcc vdd 0 c2c
xcv3 aap aan dd3 vbn vbnh vcc vdd 0 c2c
xcvk c2op c2on ck25 vbn vbnh vcc vdd 0 c2c_ck
cdd0 dd0 0 20f
cdd1 dd1 0 20f
cdd2 dd2 0 20f
cdd3 dd3 0 20f
cck25 ck25 0 80f
chi ofs_hi 0 2f
clo ofs_lo 0 2f

* Gear stops on a time step too small at 800 mVppd, and so does the plain trapezoidal rule in the lane at ss_hot,
* so the trapezoidal rule is damped slightly. KLU, which also solves the operating point here, with reltol 1e-3 in
* the transient halved the first 4 ns at tt (104 to 52 s) and moved the HBT voltages' extremes by at most 4 mV.
.option method=trap xmu=0.49 klu

{control}
.end
"""


def listing_control():
    return """.control
listing e > chain_listing.txt
quit
.endc"""


def transient_control(nodes):
    probes = [*EYE, *CLOCK, *(name for pair in STREAMS for name in pair), "sd_raw", *sorted(nodes)]
    names = " ".join(f"v({name})" for name in dict.fromkeys(probes))
    return f""".control
set wr_singlescale
set wr_vecnames
set numdgt=7
op
option reltol=1e-3
tran 1p {STOP_NS:.3f}n 0 4p
wrdata chain.dat {names}
.endc"""


# A singular matrix or a failed stepping method that a later method recovers leaves a good operating point,
# so only the final failure messages count.
FAILURE = re.compile(r"\s*(Error|Fatal)\b|.*(Timestep too small|DC solution failed|could not be simulated)", re.IGNORECASE)


def log_errors(text):
    return [line for line in text.splitlines() if FAILURE.match(line)]


def run_ngspice(folder, name):
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if done.returncode != 0 or errors:
        print("\n".join(text.splitlines()[-20:]))
        raise MeasureError(f"ngspice failed (exit {done.returncode}); see {log}")


def measure(folder, listing, data):
    table = lanemeasure.read_table(data)
    devices = hbt_devices(listing, HBT_BLOCKS)
    bits = compare_streams(table, STREAMS, CLOCK, READ_OFFSET_PS, SETTLE_NS)
    margins = lanemeasure.eye_margins(table, EYE, CLOCK, 0.0, SETTLE_NS)
    extremes = hbt_extremes(table, devices, SETTLE_NS)
    figures = [
        ("bit_errors", bits.bit_errors),
        ("bits_compared", bits.bits_compared),
        ("bits_sampled", bits.bits_sampled),
        ("bit_errors_inverted", bits.inverted_errors),
        ("eye_left_ps", margins.left_ps),
        ("eye_right_ps", margins.right_ps),
        ("clock_swing_mv", clock_swing_mv(table, CLOCK, SETTLE_NS)),
        ("sd_vce_max", extremes["vce_max"][0]),
        ("sd_vce_min", extremes["vce_min"][0]),
        ("sd_vbc_max", extremes["vbc_max"][0]),
    ]
    worst = [f"  {name} at {device}" for name, (_, device) in extremes.items()]
    return figures, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/chain.py")
    parser.add_argument("--measure", metavar="FOLDER", help="measure an earlier run's folder without simulating")
    arguments = parser.parse_args(argv)

    try:
        if arguments.measure:
            folder = Path(arguments.measure)
        else:
            header, netlist = deckparts.environment("SIGNOFF_HEADER"), deckparts.environment("SIGNOFF_NETLIST")
            folder = Path(deckparts.environment("SIGNOFF_DIR"))
            amplitude = float(deckparts.environment("SIGNOFF_VIN_MVPPD"))
            source = folder / "tia.inc"
            prbs.write_nrz_source(source, BITS, amplitude)

            # a first run lists the expanded devices, so that the transient saves only the nodes it needs
            (folder / "chain_list.sp").write_text(deck(header, netlist, source, listing_control()))
            run_ngspice(folder, "chain_list")
            devices = hbt_devices(folder / "chain_listing.txt", HBT_BLOCKS)
            nodes = {node for device in devices for node in device.nodes if node not in ("0", "gnd")}
            (folder / "chain.sp").write_text(deck(header, netlist, source, transient_control(nodes)))
            run_ngspice(folder, "chain")

        figures, worst = measure(folder, folder / "chain_listing.txt", folder / "chain.dat")
    except (MeasureError, op_extremes.InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lanemeasure.figure_lines(figures)))
    print("\n".join(worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Transistor lane: PRBS7 through channel and pads to the four 2.5 Gb/s streams and one 1:8 tree.

Run by signoff as a command bench. It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes its deck and
results into $SIGNOFF_DIR and prints figures as 'name = number'.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import lanemeasure, prbs  # noqa: E402

HIERARCHY = ["circuits/rx_chain.sp", "circuits/rx_afe.sp", "circuits/cml_deser.sp", "circuits/cmos_deser.sp"]
BENCH_PARTS = ["benches/channel.sp"]

# run length: 2 ns of lead-in, then the bits
BITS = 280
SETTLE_NS = 9.0
STOP_NS = prbs.LEAD_IN * 1e9 + BITS * 0.1

# found by a phase scan of the transistor lane at tt
CLOCK_PHASE_PS = 30.0
# trim code until the logic finds it on the model
TRIM_CODE = 32
RESET_RELEASE_NS = 3.0

# converter 0 carries bit 4k (demux_b's b output), then 4k+1 (demux_a's b), 4k+2 (demux_b's a), 4k+3 (demux_a's a)
STREAM_ORDER = ["dd0", "dd1", "dd2", "dd3"]
# the trees sample on the falling edge of ck25, half a 2.5 GHz period after the data change
STREAM_OFFSET_PS = 200.0
EYE = ["o4p", "o4n"]
EYE_CLOCK = ["xcml.clkp", "xcml.clkn"]
PROBES = [*STREAM_ORDER, "ck25", *(f"q{index}" for index in range(8)), "ck312", *EYE, *EYE_CLOCK]


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"error: {name} is not set; run this bench through signoff")
    return value


def hierarchy_text():
    """The hierarchy files without their .include lines: the leaf blocks come from $SIGNOFF_NETLIST."""
    parts = []
    for name in HIERARCHY:
        text = (ROOT / name).read_text()
        parts.append(re.sub(r"(?im)^\s*\.include\s.*$", "", text))
    return "\n".join(parts)


def deck(header, netlist, source, vddl):
    code = [(TRIM_CODE >> bit) & 1 for bit in range(6)]
    trims = "\n".join(f"vt{bit} t{bit} 0 {{{value}*vddl}}" for bit, value in enumerate(code))
    probes = " ".join(f"v({name})" for name in PROBES) + " i(vvcc) i(vvdd) i(vvddt)"
    return f"""* lane
.include "{header}"
.include "{netlist}"
{hierarchy_text()}
{''.join((ROOT / name).read_text() for name in BENCH_PARTS)}
.include "{source}"

* supplies and reference
vvcc vcc 0 {{vdd}}
vvdd vdd 0 {{vddl}}
vvddt vddt 0 {{vddl}}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p

* tia through 50 ohm, coupling and channel
rtiap tiap srcp 50
rtian tian srcn 50
ccoup srcp chp 100n
ccoun srcn chn 100n
xchannel chp chn padp padn channel
xplatep padp 0 padcap
xplaten padn 0 padcap

* controls
{trims}
vloop loop_en 0 {{vddl}}
vrst rst_n 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.05}n {{vddl}})

* 5 GHz clock, 50 ohm a side, common mode at the clock termination's tap
vckcm ckcm 0 {{0.725*vdd}}
vckp ckgp ckcm pulse(-0.3 0.3 {CLOCK_PHASE_PS}p 33p 33p 67p 200p)
vckn ckgn ckcm pulse(0.3 -0.3 {CLOCK_PHASE_PS}p 33p 33p 67p 200p)
rckp ckgp ckp 50
rckn ckgn ckn 50

* slice
xafe padp padn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp
xcml o4p o4n ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser
xcmos bbp bbn abp abn bap ban aap aan c2op c2on rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck312
+ dd0 dd1 dd2 dd3 ck25 vbn vbnh vcc vdd vddt 0 cmos_deser

* a dynamic node of the tree's latches has no DC path while its gate is off, so the operating point needs
* rshunt; 1 Tohm from each node draws at most 2.6 pA. gmin and source stepping need more than the default
* iterations for the whole slice, at ff_cold most of all. Plain trapezoidal integration, and gear too,
* stall at 69 ps at ss_hot (timestep too small), so the trapezoidal rule is damped slightly
.option rshunt=1e12 itl1=5000 itl6=500 method=trap xmu=0.49

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
op
let integrator_start_mv = 1000*(v(xafe.ctlp) - v(xafe.ctln))
echo "integrator_start_mv = $&integrator_start_mv"
tran 1p {STOP_NS:.3f}n 0 4p
wrdata lane.dat {probes}
.endc
.end
"""


def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    amplitude = float(environment("SIGNOFF_VIN_MVPPD"))
    vddl = float(environment("SIGNOFF_VDDL"))

    source = folder / "tia.inc"
    prbs.write_nrz_source(source, BITS, amplitude)
    (folder / "lane.sp").write_text(deck(header, netlist, source, vddl))

    log = folder / "lane.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small", line)]
    if done.returncode != 0 or errors or not (folder / "lane.dat").is_file():
        print("\n".join(text.splitlines()[-20:]))
        sys.exit(f"error: ngspice failed (exit {done.returncode}); see {log}")
    start = re.search(r"integrator_start_mv = (\S+)", text)
    if not start:
        sys.exit("error: the integrator start state was not printed")
    print(f"integrator_start_mv = {float(start[1]):.3f}")

    arguments = [
        "--data", str(folder / "lane.dat"), "--order", ",".join(STREAM_ORDER), "--vdd", str(vddl),
        "--settle-ns", str(SETTLE_NS), "--offset-ps", str(STREAM_OFFSET_PS), "--supply", f"i(vvcc):{environment('SIGNOFF_VDD')}",
        "--supply", f"i(vvdd):{vddl}", "--tree-supply", f"i(vvddt):{vddl}",
        "--eye", ",".join(EYE), "--eye-clock", ",".join(EYE_CLOCK),
    ]
    sys.exit(lanemeasure.main(arguments))


if __name__ == "__main__":
    main()

"""Parts shared by the decks that run rx_afe behind the channel (lane, chain, sd, offset and trim, and the
characterisation): the hierarchy files above the leaf blocks, the bench parts, the supplies and reference, the
source through the channel, and the trim code as sources. The leaf blocks come from $SIGNOFF_NETLIST, so the
hierarchy files lose their .include lines."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

AFE = ["circuits/rx_chain.sp", "circuits/rx_afe.sp"]
WITH_SAMPLERS = [*AFE, "circuits/cml_deser.sp"]
SLICE = [*WITH_SAMPLERS, "circuits/cmos_deser.sp"]
BENCH_PARTS = ["benches/channel.sp"]

SUPPLIES = """* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p"""

CHANNEL = """* tia through 50 ohm, coupling and channel
rtiap tiap srcp 50
rtian tian srcn 50
ccoup srcp chp 100n
ccoun srcn chn 100n
xchannel chp chn padp padn channel
xplatep padp 0 padcap
xplaten padn 0 padcap"""


def environment(name, error=None):
    """The value of a variable that signoff sets; a missing one ends the bench, or raises error if given."""
    value = os.environ.get(name)
    if not value:
        message = f"{name} is not set; run this bench through signoff"
        if error is not None:
            raise error(message)
        sys.exit(f"error: {message}")
    return value


def hierarchy_text(files):
    return "\n".join(re.sub(r"(?im)^\s*\.include\s.*$", "", (ROOT / name).read_text()) for name in files)


def bench_parts():
    return "".join((ROOT / name).read_text() for name in BENCH_PARTS)


def trim_sources(code):
    """The six trim bits of code as sources at vddl or 0."""
    return "\n".join(f"vt{bit} t{bit} 0 {{{(code >> bit) & 1}*vddl}}" for bit in range(6))

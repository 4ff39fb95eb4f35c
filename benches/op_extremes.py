#!/usr/bin/env python3

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.figures import FigureError, every_figure  # noqa: E402

LISTING = "op_listing.txt"
POINTS = {"zero": "op_zero.txt", "drive": "op_drive.txt"}

# vce_min counts only devices with vbe above this, because an idle device's vce says nothing about
# saturation (vce_min_all counts every device)
CONDUCTING_VBE = 0.7

HBT_MODEL = "npn13g2"
# bias line of each kind of current source: lv tails on vbn, hv sinks on vbnh
SOURCE_GATES = {"sg13g2_lv_nmos": "vbn", "sg13g2_hv_nmos": "vbnh"}
MOS_MODEL = re.compile(r"sg13g2_(lv|hv)_(nmos|pmos)")
# the kit's rppd, rhigh and rsil each wrap one r3_cmc element, nr1 n1 bulk n2 dt
KIT_RESISTOR = ".nr1"

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple


@dataclass(frozen=True)
class Reading:
    figure: float
    device: Device
    point: str


def model_index(tokens, model):
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            break
        if model in token:
            return index
    return None


def read_listing(path):
    """Collector, base, emitter of every npn13G2 and drain, gate, source of every current source."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    hbts, mosfets = [], []
    other_nodes = set()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = LISTING_LINE.match(line)
        if not match:
            continue
        text = match[1].lower()
        tokens = text.split()
        kind = tokens[0][0]

        if kind == "q" and HBT_MODEL in text:
            index = model_index(tokens, HBT_MODEL)
            if index is None or index < 4:
                raise InputError(f"{path}:{number}: no collector, base and emitter before the model")
            hbts.append(Device(short_name(tokens[0]), tuple(tokens[1:4])))
            other_nodes.update(tokens[1:4])

        elif kind in "mn" and MOS_MODEL.search(text):
            model = MOS_MODEL.search(text)[0]
            index = model_index(tokens, model)
            if index is None or index < 5:
                raise InputError(f"{path}:{number}: no drain, gate, source and bulk before the model")
            drain, gate, source, bulk = tokens[1:5]
            # an extracted device may name its channel's ends either way round; the source is the one on the bulk
            if drain == bulk and source != bulk:
                drain, source = source, drain
            mosfets.append((Device(short_name(tokens[0]), (drain, gate, source)), model))

        elif kind == "n" and tokens[0].endswith(KIT_RESISTOR) and len(tokens) > 3:
            other_nodes.update((tokens[1], tokens[3]))

        elif kind == "r" and len(tokens) > 2:
            other_nodes.update(tokens[1:3])

    if not hbts:
        raise InputError(f"{path}: no npn13G2 instance found")
    tails = current_sources(mosfets, other_nodes)
    for model, gate in SOURCE_GATES.items():
        if not any(device.nodes[1] == gate for device in tails):
            raise InputError(f"{path}: no {model[7:]} current source with its gate on {gate} found")
    return hbts, tails


def read_hbts(path):
    return read_listing(path)[0]


def current_sources(mosfets, other_nodes):
    """Every lv nmos on vbn and hv nmos on vbnh, less diodes and the switched ones.

    A source whose drain meets nothing but the source of one other mosfet sits under a switch, as the
    sd_cmp hysteresis source does, and its drain falls to ground by design while the switch is open.
    """
    channels = {}
    for device, _ in mosfets:
        drain, _, source = device.nodes
        channels.setdefault(drain, []).append(device)
        if source != drain:
            channels.setdefault(source, []).append(device)
    tails = []
    for device, model in mosfets:
        drain, gate, _ = device.nodes
        if SOURCE_GATES.get(model) != gate or drain == gate:
            continue
        neighbours = [other for other in channels[drain] if other is not device]
        switched = len(neighbours) == 1 and neighbours[0].nodes[2] == drain and neighbours[0].nodes[1] != drain
        if switched and drain not in other_nodes:
            continue
        tails.append(device)
    return tails


def short_name(element):
    """q.xafe.xchain.xq1.qnpn13g2 becomes xafe.xchain.xq1 (the instance in the schematic)."""
    parts = element.split(".")
    if len(parts) > 2:
        return ".".join(parts[1:-1])
    return element


def read_values(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        lines = every_figure(path.read_text(errors="replace"))
    except FigureError as error:
        raise InputError(f"{path}: {error}") from None
    # ngspice may print a node as v(name) and in either case; a node printed twice keeps its last value
    values = {}
    for name, value in lines:
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        values[name] = value
    if not values:
        raise InputError(f"{path} holds no values")
    return values


def voltage(values, node, path):
    if node in ("0", "gnd"):
        return 0.0
    if node not in values:
        raise InputError(f"{path}: no value for node {node}")
    return values[node]


def collect(folder):
    hbts, tails = read_listing(folder / LISTING)
    vce, vce_conducting, vbc, vds = [], [], [], []
    for point, name in POINTS.items():
        path = folder / name
        values = read_values(path)

        for device in hbts:
            collector, base, emitter = (voltage(values, node, path) for node in device.nodes)
            vce.append(Reading(collector - emitter, device, point))
            vbc.append(Reading(base - collector, device, point))
            if base - emitter > CONDUCTING_VBE:
                vce_conducting.append(Reading(collector - emitter, device, point))

        for device in tails:
            drain, _, source = (voltage(values, node, path) for node in device.nodes)
            vds.append(Reading(drain - source, device, point))

    if not vce_conducting:
        raise InputError(f"no npn13G2 conducts (vbe above {CONDUCTING_VBE} V) at any operating point")
    return {
        "vce_max": (vce, True),
        "vce_min": (vce_conducting, False),
        "vce_min_all": (vce, False),
        "vbc_max": (vbc, True),
        "tail_vds_min": (vds, False),
    }


def describe(reading, roles):
    nodes = ", ".join(f"{role} {node}" for role, node in zip(roles, reading.device.nodes))
    return f"{reading.figure:.4f} V at {reading.device.name} ({reading.point}; {nodes})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="extreme HBT voltages and least current-source vds of the op bench")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--worst", type=int, default=1, help="devices listed for each figure")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = collect(Path(folder))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, (readings, highest) in figures.items():
        ranked = sorted(readings, key=lambda reading: reading.figure, reverse=highest)
        print(f"{name} = {ranked[0].figure:.4f}")
        roles = ("d", "g", "s") if name.startswith("tail") else ("c", "b", "e")
        for reading in ranked[: max(arguments.worst, 0)]:
            print(f"  {name} {describe(reading, roles)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

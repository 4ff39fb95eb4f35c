import os

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("stage1")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0)}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
CUT = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}


# drawing helpers

def nm(value):
    return round(value * 1000)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(metal, x1, y1, x2, y2, width=0.3):
    half = width / 2
    rect(METAL[metal], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, low, high):
    for level in range(low, high):
        square(CUT[level], x, y, 0.19)
    for level in range(low, high + 1):
        square(METAL[level], x, y, 0.4)


def poly_contact(x, y):
    square("GatPoly", x, y, 0.3)
    square("Cont", x, y, 0.16)
    square("Metal1", x, y, 0.32)


def device(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))


def tap(x1, y1, x2, y2):
    device("ptap1", x1, y1, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    rect("Metal1", x1, y1 + 0.1, x2, y2 - 0.1)


def port(metal, name, x, y, size=0.4):
    square(METAL[metal], x, y, size)
    number = LAYERS[METAL[metal]][0]
    half = nm(size / 2)
    top.shapes(layout.layer(number, 2)).insert(pya.Box(nm(x) - half, nm(y) - half, nm(x) + half, nm(y) + half))
    top.shapes(layout.layer(number, 25)).insert(pya.Text(name, pya.Trans(nm(x), nm(y))))


# npn13G2 cell, origin on the emitter: collector strip above, base strip below, emitter on Metal2
PITCH = 6.7
COLLECTOR, BASE = 1.13, -1.14


def hbt(x, y):
    device("npn13G2", x, y, Nx=1)


def shorted_hbt(x, y):
    # collector, base and emitter on one strip, so that LVS drops the dummy
    hbt(x, y)
    rect("Metal1", x - 0.15, y + BASE - 0.12, x + 0.15, y + COLLECTOR + 0.12)


def stub(x, y_from, y_to, high=2):
    wire(1, x, y_from, x, y_to)
    via(x, y_to, 1, high)


# outline
WEST, EAST = -56.5, 48.5
GND_WEST, GND_EAST = (WEST + 0.5, WEST + 2.5), (EAST - 1.5, EAST)

# core rows
Y_CAS = 7.8
SUMP, SUMN = 2.3, 5.9
INP, INN = -3.9, -5.3
Y_TAIL = -16.6
Y_LOAD = 12.6
TIE_TOP = Y_LOAD + 2.65
VCC = (Y_LOAD + 3.5, Y_LOAD + 6.5)
CORE_TIE_X = 34.5

# input pair, ABBA BAAB (A on inp, B on inn) with a shorted dummy at each end
for index, kind in enumerate("DABBABAABD"):
    x = (index - 4.5) * PITCH
    if kind == "D":
        shorted_hbt(x, 0)
        wire(1, x, 0, CORE_TIE_X if x > 0 else -CORE_TIE_X, 0)
        continue
    hbt(x, 0)
    stub(x, COLLECTOR, SUMN if kind == "A" else SUMP)
    stub(x, BASE, INP if kind == "A" else INN)
wire(2, -3.5 * PITCH, 0, 3.5 * PITCH, 0, 0.8)
wire(2, -2.5 * PITCH, SUMP, 3.5 * PITCH, SUMP)
wire(2, -3.5 * PITCH, SUMN, 2.5 * PITCH, SUMN)
wire(2, WEST, INP, 3.5 * PITCH, INP)
wire(2, WEST, INN, 3.5 * PITCH, INN)
port(2, "inp", WEST + 0.15, INP, 0.3)
port(2, "inn", WEST + 0.15, INN, 0.3)

# cascodes, sump side to the west and sumn side to the east
for index, kind in enumerate("DPPNND"):
    x = (index - 2.5) * PITCH
    if kind == "D":
        shorted_hbt(x, Y_CAS)
        wire(1, x, Y_CAS, CORE_TIE_X if x > 0 else -CORE_TIE_X, Y_CAS)
    else:
        hbt(x, Y_CAS)
for side, track in ((-1, SUMP), (1, SUMN)):
    wire(2, side * PITCH * 1.5, Y_CAS, side * PITCH * 0.5, Y_CAS, 0.8)
    wire(1, side * (PITCH * 1.5 + 0.925), Y_CAS + COLLECTOR, side * (PITCH * 0.5 - 0.925), Y_CAS + COLLECTOR, 0.24)
    via(side * PITCH, Y_CAS, 2, 3)
    via(side * PITCH, track, 2, 3)
    wire(3, side * PITCH, Y_CAS, side * PITCH, track, 0.4)
wire(1, -1.5 * PITCH - 0.975, Y_CAS + BASE, 1.5 * PITCH + 0.975, Y_CAS + BASE, 0.24)
wire(1, -1.5 * PITCH - 0.975, Y_CAS + BASE, -12.5, Y_CAS + BASE, 0.3)
via(-12.5, Y_CAS + BASE, 1, 4)
wire(4, WEST, Y_CAS + BASE, -12.5, Y_CAS + BASE, 0.4)
port(4, "vcas", WEST + 0.2, Y_CAS + BASE)

# loads and outputs, mirrored about the pair's axis; the outputs leave on Metal4 at the north edge, toward the follower
for side, name in ((-1, "outp"), (1, "outn")):
    centre = side * PITCH
    device("rppd", centre - 2, Y_LOAD, w="4u", l="1.38u", b=0)
    rect("Metal1", centre - 0.5, Y_CAS + COLLECTOR, centre + 0.5, Y_LOAD - 0.2)
    via(centre, (Y_CAS + COLLECTOR + Y_LOAD) / 2, 1, 4)
    wire(4, centre, (Y_CAS + COLLECTOR + Y_LOAD) / 2, centre, VCC[1] - 0.2, 0.3)
    port(4, name, centre, VCC[1] - 0.2)
    for step in range(9):
        square("Via1", centre - 1.64 + 0.41 * step, Y_LOAD + 1.66, 0.19)
    rect("Metal2", centre - 1.98, Y_LOAD + 1.51, centre + 1.98, VCC[0] + 0.5)

# supply rails
for metal in (1, 2):
    rect(METAL[metal], WEST, VCC[0], EAST, VCC[1])
for step in range(int((EAST - WEST - 1) / 2)):
    square("Via1", WEST + 1 + 2 * step, (VCC[0] + VCC[1]) / 2, 0.19)
port(2, "vcc", 0, VCC[1] - 0.3)

# tail, 25 fingers of 10 um with a shorted two-finger dummy at each end
TAIL_W = 25 * 1.38 + 0.3
TAIL_X = -TAIL_W / 2
device("nmos", TAIL_X, Y_TAIL, w="250u", l="1u", ng=25)  # the schematic's m=25 as fingers of one device
for finger in range(25):
    square("Cont", TAIL_X + 0.84 + 1.38 * finger, Y_TAIL - 0.39, 0.16)
rect("GatPoly", TAIL_X + 0.34, Y_TAIL - 0.62, -TAIL_X - 0.34, Y_TAIL - 0.1)
rect("Metal1", TAIL_X + 0.34, Y_TAIL - 0.52, -TAIL_X - 0.34, Y_TAIL - 0.26)
for strip in range(26):
    via(TAIL_X + 0.15 + 1.38 * strip, Y_TAIL + (7.5 if strip % 2 else 2.5), 1, 2)
for dummy_x in (TAIL_X - 0.6 - 3.06, -TAIL_X + 0.6):
    device("nmos", dummy_x, Y_TAIL, w="20u", l="1u", ng=2)
    rect("GatPoly", dummy_x + 0.34, Y_TAIL + 10.1, dummy_x + 2.72, Y_TAIL + 10.62)
    rect("Metal1", dummy_x + 0.07, Y_TAIL + 10.26, dummy_x + 2.99, Y_TAIL + 10.52)
    for finger in range(2):
        square("Cont", dummy_x + 0.84 + 1.38 * finger, Y_TAIL + 10.39, 0.16)
    for strip in range(3):
        rect("Metal1", dummy_x + 0.07 + 1.38 * strip, Y_TAIL + 10, dummy_x + 0.23 + 1.38 * strip, Y_TAIL + 10.3)
        via(dummy_x + 0.15 + 1.38 * strip, Y_TAIL + 2.5, 1, 2)
wire(2, -CORE_TIE_X, Y_TAIL + 2.5, CORE_TIE_X, Y_TAIL + 2.5, 1.0)
wire(2, TAIL_X, Y_TAIL + 7.5, -TAIL_X, Y_TAIL + 7.5, 1.0)
for side in (-1, 1):
    via(side * PITCH, Y_TAIL + 7.5, 2, 3)
    via(side * PITCH, 0, 2, 3)
    wire(3, side * PITCH, Y_TAIL + 7.5, side * PITCH, 0, 0.6)
    via(side * CORE_TIE_X, Y_TAIL + 2.5, 1, 2)
via(TAIL_X + 1.0, Y_TAIL - 0.39, 1, 2)
VBN_X = WEST + 1.5
wire(2, VBN_X, Y_TAIL - 0.39, TAIL_X + 1.0, Y_TAIL - 0.39)
via(VBN_X, Y_TAIL - 0.39, 2, 3)
port(3, "vbn", VBN_X, Y_TAIL - 0.39)

# substrate ties around the core
GND_RAIL = (Y_TAIL - 3.6, Y_TAIL - 1.2)
for metal in (1, 2):
    rect(METAL[metal], WEST, GND_RAIL[0], EAST, GND_RAIL[1])
for step in range(int((EAST - WEST - 1) / 2)):
    square("Via1", WEST + 1 + 2 * step, (GND_RAIL[0] + GND_RAIL[1]) / 2, 0.19)
tap(WEST + 3, GND_RAIL[0] + 0.95, EAST - 2, GND_RAIL[0] + 1.45)
for side in (-1, 1):
    tap(side * CORE_TIE_X - 0.25, GND_RAIL[1] + 0.4, side * CORE_TIE_X + 0.25, TIE_TOP - 0.7)
    rect("Metal1", side * CORE_TIE_X - 0.25, GND_RAIL[1], side * CORE_TIE_X + 0.25, TIE_TOP + 0.25)
tap(-CORE_TIE_X + 0.5, TIE_TOP - 0.25, CORE_TIE_X - 0.5, TIE_TOP + 0.25)
port(1, "gnd", WEST + 1.5, (GND_RAIL[0] + GND_RAIL[1]) / 2)

# trim DAC switch pairs, the tb switch on sump to the west of the tt switch on sumn; the summing pair at the west end
SWITCH = GND_RAIL[0] - 6.3
D_SUMP, D_SUMN = GND_RAIL[0] - 1.0, GND_RAIL[0] - 3.2
ORDER = ["fix", 1, 3, 5, 2, 4, 0]
PAIR_X = {bit: (place - 3) * 2 * PITCH for place, bit in enumerate(ORDER)}
for bit, centre in PAIR_X.items():
    left, right = centre - PITCH / 2, centre + PITCH / 2
    hbt(left, SWITCH)
    hbt(right, SWITCH)
    if bit == "fix":
        # dummy collector, base on its emitter
        rect("Metal1", right - 0.15, SWITCH + BASE - 0.12, right + 0.15, SWITCH)
    stub(left, SWITCH + COLLECTOR, D_SUMP, 4)
    stub(right, SWITCH + COLLECTOR, D_SUMN, 4)
    wire(2, left, SWITCH, right, SWITCH, 0.8)
    via(centre, SWITCH, 2, 3)
# Both sum nodes run on Metal4 and Metal5 here, well apart, because their capacitance costs stage 1 bandwidth.
for side, track, core in ((-1, D_SUMP, SUMP), (1, D_SUMN, SUMN)):
    via(side * 2 * PITCH, track, 4, 5)
    wire(5, side * 2 * PITCH, track, side * 2 * PITCH, core, 0.4)
    via(side * 2 * PITCH, core, 2, 5)

# summing pair, hv NMOS, gates to the west edge
# The gate contacts are staggered so that the inner device's gate line passes under the outer one.
HV = {"ctlp": (-51.9, "sumn", 0.45), "ctln": (-49.1, "sump", 1.05)}
for name, (x, drain, drop) in HV.items():
    device("nmosHV", x, SWITCH - 2, w="4u", l="0.45u", ng=1)
    rect("GatPoly", x + 0.34, SWITCH - 2 - drop - 0.25, x + 0.79, SWITCH - 2)
    rect("ThickGateOx", x - 0.27, SWITCH - 2 - drop - 0.7, x + 1.4, SWITCH + 2.52)
    square("Cont", x + 0.565, SWITCH - 2 - drop, 0.16)
    via(x + 0.565, SWITCH - 2 - drop, 1, 2)
    wire(2, WEST, SWITCH - 2 - drop, x + 0.565, SWITCH - 2 - drop)
    port(2, name, WEST + 0.15, SWITCH - 2 - drop, 0.3)
    stub(x + 0.98, SWITCH + 2, D_SUMN if drain == "sumn" else D_SUMP, 4)
    via(x + 0.15, SWITCH, 1, 3)
wire(4, HV["ctln"][0] + 0.98, D_SUMP, max(PAIR_X.values()) - PITCH / 2, D_SUMP)
wire(4, HV["ctlp"][0] + 0.98, D_SUMN, max(PAIR_X.values()) + PITCH / 2, D_SUMN)

# switch drivers: inverter t -> tb under the left switch, tb -> tt under the right one
VDD = SWITCH - 5.1
MIDDLE = VDD - 2.8
GND_DAC = VDD - 4.8
TRIM = [GND_DAC - 1.0 - 0.6 * bit for bit in range(6)]


def inverter(x):
    device("pmos", x, VDD - 2.1, w="1u", l="0.13u", ng=1)
    device("nmos", x, VDD - 4.0, w="0.5u", l="0.13u", ng=1)
    rect("GatPoly", x + 0.34, VDD - 3.5, x + 0.47, VDD - 2.1)
    rect("GatPoly", x - 0.45, MIDDLE - 0.15, x + 0.47, MIDDLE + 0.15)
    poly_contact(x - 0.3, MIDDLE)
    rect("Metal1", x + 0.58, VDD - 3.5, x + 0.74, VDD - 2.1)
    rect("Metal1", x + 0.07, VDD - 1.1, x + 0.23, VDD)
    rect("Metal1", x + 0.07, VDD - 4.0, x + 0.23, GND_DAC)


drivers = [x for bit, centre in PAIR_X.items() if bit != "fix" for x in (centre - PITCH / 2 - 0.66, centre + PITCH / 2 - 0.66)]
rect("NWell", min(drivers) - 1, VDD - 2.45, max(drivers) + 1.8, VDD + 0.8)
device("ntap1", min(drivers) - 0.5, VDD - 0.5, w=f"{max(drivers) - min(drivers) + 1.8:.3f}u", l="1u")  # 1 um for NBL.a
rect("Metal1", PAIR_X["fix"] - PITCH / 2 - 1, VDD - 0.5, max(drivers) + 1.3, VDD + 0.5)
tap(WEST + 2.5, GND_DAC - 0.25, EAST - 1.5, GND_DAC + 0.25)
rect("Metal1", WEST, GND_DAC - 0.4, EAST, GND_DAC + 0.4)
for bit, centre in PAIR_X.items():
    left, right = centre - PITCH / 2, centre + PITCH / 2
    if bit == "fix":
        wire(1, left, SWITCH + BASE, left, VDD)
        continue
    inverter(left - 0.66)
    inverter(right - 0.66)
    wire(1, left, MIDDLE, right - 0.96, MIDDLE, 0.26)
    for x, level in ((left, MIDDLE), (right, VDD - 2.35)):
        via(x, level, 1, 2)
        stub(x, SWITCH + BASE, SWITCH - 2.6)
        wire(2, x, level, x, SWITCH - 2.6)
    via(left - 0.96, MIDDLE, 1, 3)
    wire(3, left - 0.96, MIDDLE, left - 0.96, TRIM[bit], 0.3)
    via(left - 0.96, TRIM[bit], 2, 3)
    wire(2, WEST, TRIM[bit], left - 0.96, TRIM[bit], 0.3)
    port(2, f"t{bit}", WEST + 0.15, TRIM[bit], 0.3)
via(PAIR_X["fix"] - PITCH / 2 - 0.7, VDD, 1, 2)
wire(2, WEST, VDD, PAIR_X["fix"] - PITCH / 2 - 0.7, VDD)
port(2, "vdd", WEST + 0.15, VDD, 0.3)

# emitter and degeneration resistors, tops level under the trim lines; the long ones hang beside the array
RES_TOP = TRIM[-1] - 0.6
RESISTORS = {0: (0.5, 25.7), 1: (0.5, 10.4), 2: (0.5, 4), 3: (1, 2.7), 4: (2, 1.4), "fix": (0.5, 25.7)}
bottoms = {}
for bit, (width, length) in RESISTORS.items():
    centre = PAIR_X[bit]
    origin = RES_TOP - 0.43 - length
    device("rppd", centre - width / 2, origin, w=f"{width}u", l=f"{length}u", b=0)
    via(centre, origin + length + 0.28, 1, 3)
    wire(3, centre, SWITCH, centre, origin + length + 0.28, 0.3)
    via(centre, origin - 0.28, 1, 3)
    bottoms[bit] = (centre, origin - 0.28)
for name, (x, _, _) in HV.items():
    origin = RES_TOP - 0.43 - 13.6
    device("rppd", x + 0.15 - 0.5, origin, w="1u", l="13.6u", b=0)
    via(x + 0.15, origin + 13.6 + 0.28, 1, 3)
    wire(3, x + 0.15, SWITCH, x + 0.15, origin + 13.6 + 0.28, 0.3)
    via(x + 0.15, origin - 0.28, 1, 3)
    bottoms[name] = (x + 0.15, origin - 0.28)
bottoms[5] = (PAIR_X[5], SWITCH)

# unit array: 8 x 8 trim units and a row of 8 summing-tail units, shorted dummies around
# Each row holds four msb units, two of bit 4 and one of bit 3. Bits 2, 1, 0 and the fixed unit fill the two
# centre columns in pairs placed point-symmetric about the centre, the lsb and the fixed unit in its middle.
ROWS = ["54532545", "45523554", "54531545", "45503554", "5453f545", "45513554", "54532545", "45523554"]
NETS = {"5": 5, "4": 4, "3": 3, "2": 2, "1": 1, "0": 0, "f": "fix", "s": "stail"}
SLOT = {5: 0, 4: 1, 3: 2, "stail": 0}
TRACKS = [3.65, 4.1, 4.55, 5.0]
UNIT_PITCH, ROW_PITCH = 5.48, 6.1
ARRAY_X = -(10 * UNIT_PITCH - 0.8) / 2 + 2.0
ROOF = RES_TOP - 6.3
ARRAY_Y = ROOF - 3.55 - 10 * ROW_PITCH
ARRAY_END = ARRAY_X + 10 * UNIT_PITCH - 0.8
reach = {"vbn": [Y_TAIL - 0.39]} | {key: [y] for key, (_, y) in bottoms.items()}
for row, pattern in enumerate(["DDDDDDDD", *ROWS, "ssssssss", "DDDDDDDD"]):
    y = ARRAY_Y + row * ROW_PITCH
    tap(ARRAY_X - 0.6, y - 0.85, ARRAY_END + 0.6, y - 0.35)
    tracks = {}
    for column in range(10):
        x = ARRAY_X + column * UNIT_PITCH
        device("nmos", x, y, w="2.7u", l="4u", ng=1)
        rect("Metal1", x + 0.07, y - 0.6, x + 0.23, y)
        key = NETS[pattern[column - 1]] if 0 < column < 9 and pattern[0] != "D" else None
        if key is None:
            rect("GatPoly", x + 0.34, y + 2.8, x + 4.34, y + 3.2)
            poly_contact(x + 4.1, y + 3.0)
            rect("Metal1", x + 4.0, y + 2.84, x + 4.61, y + 3.16)
            rect("Metal1", x + 4.45, y - 0.6, x + 4.61, y + 3.16)
            continue
        track = y + TRACKS[SLOT.get(key, 3)]
        rect("Metal1", x + 4.45, y + 2.7, x + 4.61, track + 0.145)
        square("Metal1", x + 4.53, track, 0.29)
        square("Via1", x + 4.53, track, 0.19)
        tracks.setdefault(key, []).append(x + 4.53)
    if not tracks:
        continue
    first = ARRAY_X + UNIT_PITCH
    rect("GatPoly", first - 0.55, y + 2.8, ARRAY_X + 8 * UNIT_PITCH + 4.34, y + 3.2)
    poly_contact(first - 0.4, y + 3.0)
    via(first - 0.4, y + 3.0, 1, 2)
    wire(2, VBN_X, y + 3.0, first - 0.4, y + 3.0)
    via(VBN_X, y + 3.0, 2, 3)
    reach["vbn"].append(y + 3.0)
    for key, xs in tracks.items():
        track = y + TRACKS[SLOT.get(key, 3)]
        names = ("ctlp", "ctln") if key == "stail" else (key,)
        ends = [bottoms[name][0] for name in names]
        wire(2, min(xs + ends) - 0.1, track, max(xs + ends) + 0.1, track, 0.24)
        for name in names:
            square("Via2", bottoms[name][0], track, 0.19)
            reach[name].append(track)
for name, levels in reach.items():
    x = VBN_X if name == "vbn" else bottoms[name][0]
    wire(3, x, min(levels) - 0.15, x, max(levels), 0.4 if name == "vbn" else 0.3)
tap(ARRAY_X - 0.6, ROOF, ARRAY_END + 0.6, ROOF + 0.5)

# ground frame
BOTTOM = ARRAY_Y - 3.0
for metal in (1, 2):
    rect(METAL[metal], WEST, BOTTOM, EAST, BOTTOM + 1.6)
for step in range(int((EAST - WEST - 1) / 2)):
    square("Via1", WEST + 1 + 2 * step, BOTTOM + 0.8, 0.19)
tap(WEST + 3, BOTTOM + 0.55, EAST - 2, BOTTOM + 1.05)
for x1, x2 in (GND_WEST, GND_EAST, (ARRAY_X - 1.3, ARRAY_X - 0.6), (ARRAY_END + 0.6, ARRAY_END + 1.3)):
    rect("Metal1", x1, BOTTOM, x2, GND_RAIL[1] if x1 in (GND_WEST[0], GND_EAST[0]) else ROOF + 0.4)

target = globals().get("out") or "build/layout/stage1.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(target, options)

# ============================================================================
# sampler.py  layout of the input sampler, written by KLayout
# ============================================================================

import math
import os

import klayout.db as db

OUTPUT = "build/gds/sampler.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = layout.create_cell("sampler")

# ---- layers ------------------------------------------------------------------
NUMBERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
}
LAYER = {name: layout.layer(number, 0) for name, number in NUMBERS.items()}
TEXT = {name: layout.layer(NUMBERS[name], 25) for name in ("Metal1", "Metal2", "Metal3")}

# Metal below and above each cut, the cut's size and its pads
VIAS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.39),
    "Via2": ("Metal2", "Metal3", 0.19, 0.39),
    "Via3": ("Metal3", "Metal4", 0.19, 0.39),
    "Via4": ("Metal4", "Metal5", 0.19, 0.39),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def box(layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(name, x, y):
    lower, upper, cut, pad = VIAS[name]
    centred(name, x, y, cut, cut)
    centred(lower, x, y, pad, pad)
    centred(upper, x, y, pad, pad)


def stack(x, y, lower, upper):
    for name in STACK[STACK.index(lower) + 1:STACK.index(upper):2]:
        via(name, x, y)


def text(layer, name, x, y):
    cell.shapes(TEXT[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def vertical(layer, x, y0, y1, width):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(layer, y, x0, x1, width):
    box(layer, x0, y - width / 2, x1, y + width / 2)


# ---- kit devices ---------------------------------------------------------------
variants = {}


def variant(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", dict(params))
    return variants[key]


def device(kind, x, y, **params):
    cell.insert(db.DCellInstArray(variant(kind, **params).cell_index(), db.DTrans(db.DVector(x, y))))


def activ_of(kind, **params):
    """Activ extent of a PCell, from its origin."""
    return variant(kind, **params).dbbox_per_layer(LAYER["Activ"])


# ============================================================================
# Floor plan
# ============================================================================
# NMOS row at the bottom with its gates contacted below, PMOS row at the top
# with its gates contacted above, and Metal3 tracks between them. Each column
# holds one NMOS and one PMOS on a common gate line. The delay capacitor
# stands at the west end with the delay resistor under it, the TG at the
# east end beside the array.

TIE_Y    = 0.5       # substrate tie, activ 0.36 high
EDGE_N   = 5.6       # upper activ edge of the NMOS row
JOG_N    = EDGE_N + 0.6
TRACK_Y  = JOG_N + 1.0
TRACK    = 0.8
CAP_X    = 1.0       # MIM origin
CAP_Y    = 0.8
CAP_W    = 4.6
CAP_L    = 19.5
TAB_X    = 7.2       # top plate's via down to az_b, clear of the lower plate
RES_X    = 2.0       # delay rhigh origin
RES_Y    = 2.0
RES_W    = 0.5
RES_L    = 12.5
COLUMN_X = 7.8       # west edge of the first column

# Bottom to top. Where two risers of a column share an x, the NMOS one
# reaches a lower track than the PMOS one, so they never overlap.
TRACKS = ["az_b", "pull", "vssa", "sample", "az", "az_late", "on", "s1", "on_b", "vdda", "vin"]
track_y = {net: TRACK_Y + TRACK * n for n, net in enumerate(TRACKS)}
JOG_P    = TRACK_Y + TRACK * len(TRACKS) + 0.2
EDGE_P   = JOG_P + 0.6     # lower activ edge of the PMOS row
WELL_TIE = EDGE_P + 4.7    # NWell tie above the TG, activ 0.36 high
reach = {net: [] for net in TRACKS}
for net in ("vssa", "vdda", "az", "sample", "vin"):
    reach[net].append(0.3)

# name, kind, w, l, gate, left, right
DEVICES = {
    "xd1n": ("nmos", 0.3, 0.13, "az", "vssa", "az_b"),
    "xd1p": ("pmos", 1.0, 0.3, "az", "vdda", "pull"),
    "xd2n": ("nmos", 0.15, 1.0, "az_b", "vssa", "az_late"),
    "xd2p": ("pmos", 2.0, 0.3, "az_b", "vdda", "az_late"),
    "xgna": ("nmos", 0.6, 0.13, "sample", "s1", "on_b"),
    "xgpa": ("pmos", 0.3, 0.5, "sample", "vdda", "on_b"),
    "xgnb": ("nmos", 0.6, 0.13, "az_late", "s1", "vssa"),
    "xgpb": ("pmos", 0.3, 0.5, "az_late", "on_b", "vdda"),
    "xgin": ("nmos", 0.3, 0.13, "on_b", "vssa", "on"),
    "xgip": ("pmos", 0.6, 0.5, "on_b", "vdda", "on"),
}
COLUMNS = [("xd1n", "xd1p"), ("xd2n", "xd2p"), ("xgna", "xgpa"), ("xgnb", "xgpb"), ("xgin", "xgip")]


def sizes(name):
    kind, width, length = DEVICES[name][:3]
    return kind, {"w": f"{width:g}u", "l": f"{length:g}u"}


def gate_contact(x, edge, length, side):
    """Poly pad and contact beyond the activ edge, Metal1 to a Via1; side -1 below, +1 above."""
    box("GatPoly", x - length / 2, edge + side * 0.1, x + length / 2, edge + side * 0.4)
    box("GatPoly", x - 0.15, edge + side * 0.32, x + 0.15, edge + side * 0.62)
    centred("Cont", x, edge + side * 0.47, 0.16, 0.16)
    box("Metal1", x - 0.13, edge + side * 0.34, x + 0.13, edge + side * 1.3)
    via("Via1", x, edge + side * 1.1)
    return edge + side * 1.1


def riser(x, net, start):
    """Metal2 from a Via1 to the net's track, Via2 there."""
    vertical("Metal2", x, min(start, track_y[net]) - 0.25, max(start, track_y[net]) + 0.25, 0.3)
    via("Via2", x, track_y[net])
    reach[net].append(x)


def transistor(name, x, slot):
    kind, params = sizes(name)
    length, gate, left_net, right_net = DEVICES[name][2:]
    activ = activ_of(kind, **params)
    gate_x = x + slot / 2
    device_x = gate_x - activ.width() / 2
    if kind == "nmos":
        bottom, jog, side = EDGE_N - activ.height(), JOG_N, -1
        strip_y = (EDGE_N - 0.1, JOG_N + 0.2)
    else:
        bottom, jog, side = EDGE_P, JOG_P, 1
        strip_y = (JOG_P - 0.2, EDGE_P + 0.1)
    device(kind, device_x, bottom, **params)

    # source and drain strips to the jogs
    left, right = device_x + 0.15, device_x + activ.width() - 0.15
    for strip in (left, right):
        vertical("Metal1", strip, *strip_y, 0.16)
    horizontal("Metal1", jog, x + 0.15, left + 0.08, 0.4)
    horizontal("Metal1", jog, right - 0.08, x + slot - 0.15, 0.4)
    for riser_x, net in ((x + 0.35, left_net), (x + slot - 0.35, right_net)):
        via("Via1", riser_x, jog)
        riser(riser_x, net, jog)

    far_edge = bottom if kind == "nmos" else bottom + activ.height()
    riser(gate_x, gate, gate_contact(gate_x, far_edge, length, side))


# ============================================================================
# Delay capacitor and resistor
# ============================================================================
# Lower plate to the substrate tie rail. The top plate leaves east on
# TopMetal1 past the lower plate and goes down to the az_b track there.
device("cmim", CAP_X, CAP_Y, w=f"{CAP_W:g}u", l=f"{CAP_L:g}u")
stack(CAP_X + CAP_W / 2, CAP_Y - 0.3, "Metal1", "Metal5")

tab_y = track_y["az_b"]
box("TopMetal1", CAP_X + CAP_W - 1.1, tab_y - 1.0, TAB_X + 0.8, tab_y + 1.0)
centred("TopVia1", TAB_X, tab_y, 0.42, 0.42)
centred("Metal5", TAB_X, tab_y, 1.0, 1.0)
stack(TAB_X, tab_y, "Metal3", "Metal5")
reach["az_b"].append(TAB_X)

# rhigh under the MIM, lower end to az_b, upper end to pull
device("rhigh", RES_X, RES_Y, w=f"{RES_W:g}u", l=f"{RES_L:g}u", b="0")
res_x = RES_X + RES_W / 2
for net, y in (("az_b", RES_Y - 0.28), ("pull", RES_Y + RES_L + 0.28)):
    via("Via1", res_x, y)
    riser(res_x, net, y)


# ============================================================================
# Delay chain and gate drive
# ============================================================================
TIE_SLOT = 1.2

# supply rails to their tracks
tie_x = COLUMN_X - TIE_SLOT / 2
via("Via1", tie_x, TIE_Y + 0.18)
riser(tie_x, "vssa", TIE_Y + 0.18)
via("Via1", tie_x, WELL_TIE + 0.18)
riser(tie_x, "vdda", WELL_TIE + 0.18)

x = COLUMN_X
for pair in COLUMNS:
    widest = max(activ_of(kind, **params).width() for kind, params in map(sizes, pair))
    slot = max(2.6, math.ceil((widest + 1.6) * 5 - 1e-6) / 5)
    for name in pair:
        transistor(name, x, slot)
    x += slot


# ============================================================================
# Input TG
# ============================================================================
# Both devices on one x, vin on the west strap and vin_bus on the east one.
# The straps are Metal2 over each device and 1 um Metal4 between the rows,
# so the gate lines, contacted on the inner side, run beside no strap.
TG_WIDTH, TG_LENGTH = 4.0, 0.3
STRAP = 1.0

tg_x = x + 1.25
gate_x = tg_x + activ_of("nmos", w="4u", l="0.3u").width() / 2
west = (tg_x - 1.1, tg_x - 0.1)
east = (tg_x + 1.08, tg_x + 1.08 + STRAP)
cell_east = east[1] + 0.3

for kind, bottom, gate, side in (("nmos", EDGE_N - TG_WIDTH, "on", 1), ("pmos", EDGE_P, "on_b", -1)):
    device(kind, tg_x, bottom, w=f"{TG_WIDTH:g}u", l=f"{TG_LENGTH:g}u")
    box("Metal1", tg_x - 0.6, bottom, tg_x + 0.23, bottom + TG_WIDTH)
    box("Metal1", tg_x + 0.75, bottom, tg_x + 1.6, bottom + TG_WIDTH)
    for n in range(8):
        y = bottom + 0.25 + 0.5 * n
        via("Via1", tg_x - 0.3, y)
        via("Via1", tg_x + 1.28, y)
    for x0, x1 in (west, east):
        box("Metal2", x0, bottom, x1, bottom + TG_WIDTH)
        for n in range(4):
            stack((x0 + x1) / 2, bottom + 0.5 + n, "Metal2", "Metal4")
    inner_edge = bottom + TG_WIDTH if kind == "nmos" else bottom
    riser(gate_x, gate, gate_contact(gate_x, inner_edge, TG_LENGTH, side))

for x0, x1 in (west, east):
    box("Metal4", x0, EDGE_N - TG_WIDTH, x1, EDGE_P + TG_WIDTH)

# vin from the west edge, vin_bus out at the east edge
vin_y = track_y["vin"]
reach["vin"].append(west[1] - 0.3)
for strap in (west, east):
    for offset in (-0.25, 0.25):
        via("Via3", (strap[0] + strap[1]) / 2 + offset, vin_y)
horizontal("Metal3", vin_y, east[0], cell_east, 0.8)
text("Metal3", "vin_bus", cell_east - 0.3, vin_y)


# ============================================================================
# Ties
# ============================================================================
# Substrate tie along the lower edge, NWell tie along the upper edge.
box("Activ", 0.3, TIE_Y, cell_east - 0.3, TIE_Y + 0.36)
box("pSD", 0.2, TIE_Y - 0.1, cell_east - 0.2, TIE_Y + 0.46)
box("Metal1", 0.3, TIE_Y + 0.02, cell_east - 0.3, TIE_Y + 0.34)
box("Activ", COLUMN_X - TIE_SLOT, WELL_TIE, cell_east - 0.5, WELL_TIE + 0.36)
box("Metal1", COLUMN_X - TIE_SLOT, WELL_TIE + 0.02, cell_east - 0.5, WELL_TIE + 0.34)
box("NWell", COLUMN_X - TIE_SLOT - 0.4, EDGE_P - 0.4, cell_east, WELL_TIE + 0.76)
for y, x0, x1 in ((TIE_Y, 0.3, cell_east - 0.3), (WELL_TIE, COLUMN_X - TIE_SLOT, cell_east - 0.5)):
    count = int((x1 - x0 - 0.3) / 0.6) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.3
    for n in range(count):
        centred("Cont", start + 0.6 * n, y + 0.18, 0.16, 0.16)


# ============================================================================
# Tracks and labels
# ============================================================================
for net in TRACKS:
    width = 0.5 if net == "vin" else 0.4
    horizontal("Metal3", track_y[net], min(reach[net]) - 0.3, max(reach[net]) + 0.3, width)
    text("Metal3", net, min(reach[net]) + 0.1, track_y[net])

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

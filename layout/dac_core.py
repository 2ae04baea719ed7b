# ============================================================================
# dac_core.py  layout of the DAC core, written by KLayout
# ============================================================================

import os

import klayout.db as db

OUTPUT = "build/gds/dac_core.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = layout.create_cell("dac_core")

# ---- layers ------------------------------------------------------------------
NUMBERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "TopVia2": 133, "TopMetal2": 134,
}
LAYER = {name: layout.layer(number, 0) for name, number in NUMBERS.items()}
TEXT = {name: layout.layer(NUMBERS[name], 25) for name in
        ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}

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
# One variant cell for each set of parameters, made one at a time.
variants = {}


def device(kind, x, y, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", dict(params))
    cell.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(db.DVector(x, y))))


# ============================================================================
# Floor plan
# ============================================================================
# Heights from the cell's lower edge: gate pins, ties, switch row, source
# buses, bottom-plate bars, then the array. The ladder stands to the right.

TIE_Y     = 1.0      # ties, activ 0.36 high
ROW_Y     = 3.0      # lower edge of every switch's activ
JOG_Y     = 7.6      # centre of the drain and source jogs
BUS_Y     = 9.3      # centre of the lowest source bus
BAR_Y     = 20.7     # centre of the lowest bottom-plate bar
TRACK     = 1.2      # pitch of buses and bars
PITCH     = 13.6     # unit capacitor pitch, both ways
ARRAY_X   = 3.0      # MIM origin of the lower left dummy
ARRAY_Y   = 33.6
LADDER_X  = 99.0     # origin of the first rhigh unit
LADDER_Y  = 23.0
UNIT_STEP = 2.0      # rhigh pitch

BUSES = ["vssa", "vdda", "vin_bus", "vref", "n1", "n2", "n3", "n4", "n5"]
BARS = ["bottom7", "bottom6", "bottom5", "bottom4", "bottomt",
        "bottom3", "bottom2", "bottom1", "bottom0", "bottomh"]
bus_y = {net: BUS_Y + TRACK * n for n, net in enumerate(BUSES)}
bar_y = {net: BAR_Y + TRACK * n for n, net in enumerate(BARS)}

# x positions that each bus and bar must reach
bus_reach = {net: [0.3] if net in ("vssa", "vdda", "vin_bus", "vref") else [] for net in BUSES}
bar_reach = {net: [] for net in BARS}


def column_x(column):
    return ARRAY_X + (column + 3) * PITCH


def row_y(row):
    return ARRAY_Y + (row + 3) * PITCH


# ============================================================================
# Capacitor array
# ============================================================================
# 7 x 7 units: the 21 of the DAC in the inner 5 x 5, common-centroid, and
# dummies in the inner corners and the outer ring.

UNITS = {
    (0, 0): "bottom4",
    (-1, 0): "bottom3", (1, 0): "bottom2",
    (0, 1): "bottom1", (0, -1): "bottom0",
    (1, -1): "bottomt", (-1, 1): "bottomh",
    (1, 1): "bottom5", (-1, -1): "bottom5",
    (0, 2): "bottom6", (0, -2): "bottom6", (2, 0): "bottom6", (-2, 0): "bottom6",
    (1, 2): "bottom7", (-1, 2): "bottom7", (1, -2): "bottom7", (-1, -2): "bottom7",
    (2, 1): "bottom7", (2, -1): "bottom7", (-2, 1): "bottom7", (-2, -1): "bottom7",
}
DUMMIES = [(c, r) for c in range(-3, 4) for r in range(-3, 4)
           if max(abs(c), abs(r)) == 3 or (abs(c), abs(r)) == (2, 2)]

# Channel k lies between columns k and k + 1.
CHANNEL = {}
for r in (-1, 0, 1):
    CHANNEL[(-2, r)] = -3
    CHANNEL[(2, r)] = 2
for r in (-2, -1, 0, 1):
    CHANNEL[(-1, r)] = -2
    CHANNEL[(1, r)] = 1
CHANNEL[(-1, 2)] = -1
CHANNEL[(1, 2)] = 0
for r in (0, 1, 2):
    CHANNEL[(0, r)] = -1
for r in (-2, -1):
    CHANNEL[(0, r)] = 0

TAP_Y      = 3.5     # Via4 in the rim, above the MIM origin
RIM_VIA    = 0.3     # Via4 centre outside the MIM edge
MOAT       = 0.6     # Metal5 space between each plate and the shield
LINE_WIDTH = 0.6
UNIT_LINE  = 0.4     # each unit's line, narrow to keep its load on the mesh low
LINE_PITCH = 1.0
RUNG_Y     = 10.3    # top-plate rung, above the MIM origin of row 2

for c in range(-3, 4):
    for r in range(-3, 4):
        device("cmim", column_x(c), row_y(r), w="7u", l="7u")

# ---- bottom-plate lines ---------------------------------------------------------
# Each unit drops to Metal4 at the same place in its rim and has a line of
# its own down a channel. Tracks fill from each plate outwards in row order,
# so no jog crosses a line that runs higher.
channel_units = {}
for (c, r) in UNITS:
    channel_units.setdefault(CHANNEL[(c, r)], []).append((c, r))

# In the two outer channels the b6 line lies between the two b7 lines. The
# upper b7 line takes the free outer track there, and a vssa shield the
# track it leaves, up to the b6 tap and through to the mesh above.
SHIELDED = (-3, 2)


def track_x(k, n, side):
    return column_x(k) + (8.8 + LINE_PITCH * n if side == 1 else 11.8 - LINE_PITCH * n)


for k, units in channel_units.items():
    left = sorted((unit for unit in units if unit[0] == k), key=lambda unit: unit[1])
    right = sorted((unit for unit in units if unit[0] != k), key=lambda unit: unit[1])
    places = [(unit, n, 1) for n, unit in enumerate(left)]
    places += [(unit, n, -1) for n, unit in enumerate(right)]
    if k in SHIELDED:
        (upper, _, side), = [place for place in places if place[1] == 2]
        places = [place for place in places if place[1] != 2] + [(upper, 3, side)]
        x_shield = track_x(k, 2, side)
        y_shield = row_y(0) + TAP_Y + UNIT_LINE / 2
        vertical("Metal4", x_shield, bar_y["bottom7"] - UNIT_LINE / 2, y_shield, UNIT_LINE)
        via("Via4", x_shield, y_shield - 0.3)
    places = [(unit, track_x(k, n, side), side) for unit, n, side in places]
    for (c, r), x_track, side in places:
        net = UNITS[(c, r)]
        x_via = column_x(c) + 3.5 + side * (3.5 + RIM_VIA)
        y_tap = row_y(r) + TAP_Y
        via("Via4", x_via, y_tap)
        horizontal("Metal4", y_tap, x_via - side * 0.2, x_track + side * UNIT_LINE / 2, UNIT_LINE)
        vertical("Metal4", x_track, bar_y[net] - UNIT_LINE / 2, y_tap + UNIT_LINE / 2, UNIT_LINE)
        via("Via3", x_track, bar_y[net])
        bar_reach[net].append(x_track)

# ---- shield ----------------------------------------------------------------------
# A vssa Metal5 mesh fills every channel and gap and rings the array. It
# hides the lines from the top plate, and gives each unit, inner or outer,
# the same surroundings, so every unit carries the same wiring coupling.
frame = db.DBox(column_x(-3) - 2.0, row_y(-3) - 2.0, column_x(3) + 9.0, row_y(3) + 9.0)
mesh = db.Region(frame.to_itype(layout.dbu))
for c in range(-3, 4):
    for r in range(-3, 4):
        window = db.DBox(column_x(c) - 0.6 - MOAT, row_y(r) - 0.6 - MOAT,
                         column_x(c) + 7.6 + MOAT, row_y(r) + 7.6 + MOAT)
        mesh -= db.Region(window.to_itype(layout.dbu))
cell.shapes(LAYER["Metal5"]).insert(mesh)

# ---- top plate -----------------------------------------------------------------
# TopMetal2 column straps, a TopVia2 on each unit. Over the mesh, TopMetal1
# would add 43 aF/um2 to the top plate in the kit's extraction rules and
# TopMetal2 adds 6. The straps run on across the gap beyond the end units,
# so every unit has strap over both of its outer rims.
for c in range(-2, 3):
    low = -1 if abs(c) == 2 else -2
    box("TopMetal2", column_x(c) + 2.5, row_y(low) - 6.0, column_x(c) + 4.5, row_y(2) + RUNG_Y + 1.0)
horizontal("TopMetal2", row_y(2) + RUNG_Y, column_x(-2) + 2.5, column_x(2) + 4.5, 2.0)
for c, r in UNITS:
    centred("TopVia2", column_x(c) + 3.5, row_y(r) + 3.5, 0.9, 0.9)

# exit: the centre strap runs on over the top dummy row to the cell edge
TOP_EXIT_Y = row_y(3) + 9.0
box("TopMetal2", column_x(0) + 2.5, row_y(2) + RUNG_Y, column_x(0) + 4.5, TOP_EXIT_Y)
text("TopMetal2", "top", column_x(0) + 3.5, TOP_EXIT_Y - 1.0)

# ---- dummies -------------------------------------------------------------------
# Both plates on vssa. A TopVia1 just outside the MIM, on the side away from
# the active units, joins them, and the bottom plate runs on into the mesh.
for c, r in DUMMIES:
    x, y = column_x(c), row_y(r)
    if r >= 0:
        box("TopMetal1", x + 2.5, y + 6.0, x + 4.5, y + 8.84)
        box("Metal5", x + 2.5, y + 7.0, x + 4.5, y + 8.6)
        centred("TopVia1", x + 3.5, y + 8.21, 0.42, 0.42)
    else:
        box("TopMetal1", x + 2.5, y - 1.84, x + 4.5, y + 1.0)
        box("Metal5", x + 2.5, y - 1.6, x + 4.5, y)
        centred("TopVia1", x + 3.5, y - 1.21, 0.42, 0.42)

# mesh and dummies to the vssa bus at both lower corners
for c, offset in ((-3, 2.0), (3, 5.0)):
    x = column_x(c) + offset
    via("Via4", x, row_y(-3) - 0.1)
    vertical("Metal4", x, bus_y["vssa"] - 0.3, row_y(-3) + 0.2, LINE_WIDTH)
    via("Via3", x, bus_y["vssa"])
    bus_reach["vssa"].append(x)


# ============================================================================
# Switch row
# ============================================================================
# Each slot holds one transistor: source jog and riser on the left, drain
# jog and riser on the right, gate contact below with its pin line.

SLOT = 2.6
TIE_SLOT = 1.2

# name, kind, w, l, gate port, source net, drain net
SWITCHES = {
    "xs7n": ("nmos", 4.0, 0.3, "b7_vin_on", "vin_bus", "bottom7"),
    "xs7p": ("pmos", 4.0, 0.3, "b7_vin_off", "vin_bus", "bottom7"),
    "xs7r": ("pmos", 2.0, 0.13, "b7_ref_off", "vref", "bottom7"),
    "xs7g": ("nmos", 1.0, 0.13, "b7_gnd_on", "vssa", "bottom7"),
    "xs6n": ("nmos", 2.0, 0.3, "b6_vin_on", "vin_bus", "bottom6"),
    "xs6p": ("pmos", 2.0, 0.3, "b6_vin_off", "vin_bus", "bottom6"),
    "xs6r": ("pmos", 1.0, 0.13, "b6_ref_off", "vref", "bottom6"),
    "xs6g": ("nmos", 0.5, 0.13, "b6_gnd_on", "vssa", "bottom6"),
    "xs5n": ("nmos", 1.4, 0.3, "b5_vin_on", "vin_bus", "bottom5"),
    "xs5p": ("pmos", 1.4, 0.3, "b5_vin_off", "vin_bus", "bottom5"),
    "xs5r": ("pmos", 0.5, 0.13, "b5_ref_off", "vref", "bottom5"),
    "xs5g": ("nmos", 0.3, 0.13, "b5_gnd_on", "vssa", "bottom5"),
    "xs4n": ("nmos", 1.4, 0.3, "b4_vin_on", "vin_bus", "bottom4"),
    "xs4p": ("pmos", 1.4, 0.3, "b4_vin_off", "vin_bus", "bottom4"),
    "xs4r": ("pmos", 0.3, 0.13, "b4_ref_off", "vref", "bottom4"),
    "xs4g": ("nmos", 0.3, 0.13, "b4_gnd_on", "vssa", "bottom4"),
    "xstn": ("nmos", 1.4, 0.3, "term_vin_on", "vin_bus", "bottomt"),
    "xstp": ("pmos", 1.4, 0.3, "term_vin_off", "vin_bus", "bottomt"),
    "xstg": ("nmos", 0.3, 0.13, "term_gnd_on", "vssa", "bottomt"),
    "xs3t": ("nmos", 1.0, 0.3, "b3_tap_on", "n1", "bottom3"),
    "xs3g": ("nmos", 0.3, 0.13, "b3_gnd_on", "vssa", "bottom3"),
    "xs2t": ("nmos", 0.5, 0.13, "b2_tap_on", "n2", "bottom2"),
    "xs2g": ("nmos", 0.3, 0.13, "b2_gnd_on", "vssa", "bottom2"),
    "xs1t": ("nmos", 0.5, 0.13, "b1_tap_on", "n3", "bottom1"),
    "xs1g": ("nmos", 0.3, 0.13, "b1_gnd_on", "vssa", "bottom1"),
    "xs0t": ("nmos", 0.5, 0.13, "b0_tap_on", "n4", "bottom0"),
    "xs0g": ("nmos", 0.3, 0.13, "b0_gnd_on", "vssa", "bottom0"),
    "xsht": ("nmos", 0.3, 0.13, "half_tap_on", "n5", "bottomh"),
    "xshg": ("nmos", 0.3, 0.13, "half_gnd_on", "vssa", "bottomh"),
}

# "tie" is a substrate tie slot; a list is one NWell with its well tie first
ROW = ["tie", "xs7n", "xs7g", "xs6n", "xs6g",
       ["xs7p", "xs7r", "xs6p", "xs6r"],
       "tie", "xs4n", "xs4g", "xstn", "xstg",
       "xs3t", "xs3g", "xs2t", "xs2g", "xs1t", "xs1g", "xs0t", "xs0g", "xsht", "xshg",
       ["xs4p", "xs4r", "xstp", "xs5p", "xs5r"],
       "tie", "xs5n", "xs5g", "tie"]


def gate_contact(x, y_activ, length):
    """Poly pad, contact and Metal1 below the channel, Via1 and a Metal2 pin line to the edge."""
    box("GatPoly", x - length / 2, y_activ - 0.4, x + length / 2, y_activ - 0.1)
    box("GatPoly", x - 0.15, y_activ - 0.62, x + 0.15, y_activ - 0.32)
    centred("Cont", x, y_activ - 0.47, 0.16, 0.16)
    box("Metal1", x - 0.13, y_activ - 1.3, x + 0.13, y_activ - 0.34)
    via("Via1", x, y_activ - 1.1)
    vertical("Metal2", x, 0.0, y_activ - 1.1 + 0.25, 0.3)


def riser(x, net, start):
    """Metal2 from a jog up to its bus or bar, Via2 at the end."""
    target = bus_y[net] if net in bus_y else bar_y[net]
    vertical("Metal2", x, start - 0.25, target + 0.25, 0.3)
    via("Via2", x, target)
    (bus_reach if net in bus_y else bar_reach)[net].append(x)


def switch(name, x):
    kind, width, length, gate, source, drain = SWITCHES[name]
    device(kind, x + 0.8, ROW_Y, w=f"{width:g}u", l=f"{length:g}u")
    activ = 0.81 if length < 0.2 else 0.98
    left, right = x + 0.8 + 0.15, x + 0.8 + activ - 0.15

    # source and drain up to the jogs
    for strip in (left, right):
        box("Metal1", strip - 0.08, ROW_Y + width - 0.1, strip + 0.08, JOG_Y + 0.2)
    box("Metal1", x + 0.15, JOG_Y - 0.2, left + 0.08, JOG_Y + 0.2)
    box("Metal1", right - 0.08, JOG_Y - 0.2, x + 2.45, JOG_Y + 0.2)
    via("Via1", x + 0.35, JOG_Y)
    via("Via1", x + 2.25, JOG_Y)
    riser(x + 0.35, source, JOG_Y)
    riser(x + 2.25, drain, JOG_Y)

    gate_x = x + 0.8 + activ / 2
    gate_contact(gate_x, ROW_Y, length)
    text("Metal2", gate, gate_x, 0.15)


def tie_strip(x0, x1, substrate):
    """Activ strip with contacts every 0.6 um, Metal1 over it."""
    box("Activ", x0, TIE_Y, x1, TIE_Y + 0.36)
    if substrate:
        box("pSD", x0 - 0.1, TIE_Y - 0.1, x1 + 0.1, TIE_Y + 0.46)
    count = int((x1 - x0 - 0.3) / 0.6) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.3
    for n in range(count):
        centred("Cont", start + 0.6 * n, TIE_Y + 0.18, 0.16, 0.16)
    box("Metal1", x0, TIE_Y + 0.02, x1, TIE_Y + 0.34)


def tie_riser(x, net):
    via("Via1", x, TIE_Y + 0.18)
    vertical("Metal2", x, TIE_Y, bus_y[net] + 0.25, 0.3)
    via("Via2", x, bus_y[net])
    bus_reach[net].append(x)


row_width = sum(TIE_SLOT if item == "tie" else TIE_SLOT + SLOT * len(item) if isinstance(item, list) else SLOT
                for item in ROW)
x = column_x(0) + 3.5 - row_width / 2
substrate_from = x
for item in ROW:
    if item == "tie":
        tie_riser(x + TIE_SLOT / 2, "vssa")
        x += TIE_SLOT
    elif isinstance(item, list):
        well_x0, well_x1 = x + 0.3, x + TIE_SLOT + SLOT * len(item) - 0.3
        tallest = max(SWITCHES[name][1] for name in item)
        box("NWell", well_x0, TIE_Y - 0.4, well_x1, ROW_Y + tallest + 0.31)
        tie_strip(substrate_from, well_x0 - 0.45, True)
        tie_strip(well_x0 + 0.25, well_x1 - 0.25, False)
        tie_riser(x + TIE_SLOT / 2, "vdda")
        x += TIE_SLOT
        for name in item:
            switch(name, x)
            x += SLOT
        substrate_from = well_x1 + 0.45
    else:
        switch(item, x)
        x += SLOT
tie_strip(substrate_from, x, True)


# ============================================================================
# Ladder
# ============================================================================
# 16 rhigh units at one pitch, dummies at both ends. Each unit's ends go
# by Metal1 stubs to Metal2 bars above and below it; vssa takes the
# outermost Metal1 rail on both sides. The odd taps and the even shunt
# middles have their bars above, the rest below.
#
# Series units (s), shunt halves from each tap (a) and to ground (b) and
# the termination are interleaved, not repeated stage by stage, so that a
# linear gradient of sheet resistance along the row moves no tap ratio to
# first order: 0.27 of the gradient across one unit pitch at worst, against
# 6.2 for the order series, shunt, shunt in every stage.
UNIT_ENDS = {  # lower end, upper end
    "s1": ("n0", "n1"), "s2": ("n2", "n1"), "s3": ("n2", "n3"), "s4": ("n4", "n3"), "s5": ("n4", "n5"),
    "a1": ("m1", "n1"), "b1": ("m1", "vssa"), "a2": ("n2", "m2"), "b2": ("vssa", "m2"),
    "a3": ("m3", "n3"), "b3": ("m3", "vssa"), "a4": ("n4", "m4"), "b4": ("vssa", "m4"),
    "t": ("vssa", "n5"),
}
ORDER = ["b3", "t", "s5", "a3", "s3", "s4", "s2", "a4", "b2", "s1", "a1", "b1", "a2", "b4"]
LADDER = [("vssa", "vssa")] + [UNIT_ENDS[unit] for unit in ORDER] + [("vssa", "vssa")]

# bar rows, counted outwards from the units; the n0 bar lies outermost, so
# the gate's drain reaches it from below without crossing another bar
TOP_ROWS = {"n1": 0, "n3": 1, "m4": 1, "n5": 2, "m2": 2}
BOTTOM_ROWS = {"m3": 0, "n2": 0, "n4": 1, "m1": 1, "n0": 2}
TAP_DROP = {"n1": 94.0, "n3": 95.2, "n5": 96.4}


def unit_x(index):
    return LADDER_X + UNIT_STEP * index + 0.5


top_pad, bottom_pad = LADDER_Y + 108.28, LADDER_Y - 0.28
top_row = {net: top_pad + 0.9 + 0.9 * row for net, row in TOP_ROWS.items()}
bottom_row = {net: bottom_pad - 0.9 - 0.9 * row for net, row in BOTTOM_ROWS.items()}
top_rail, bottom_rail = top_pad + 3.6, bottom_pad - 3.6

for index, (lower, upper) in enumerate(LADDER):
    device("rhigh", LADDER_X + UNIT_STEP * index, LADDER_Y, w="1u", l="108u")
    x = unit_x(index)
    for net, pad, rows, rail in ((lower, bottom_pad, bottom_row, bottom_rail), (upper, top_pad, top_row, top_rail)):
        end = rail if net == "vssa" else rows[net]
        vertical("Metal1", x, min(pad, end) - 0.2, max(pad, end) + 0.2, 0.3)
        if net != "vssa":
            via("Via1", x, end)

# bars in Metal2, the taps to the left for their drops, n0 to the gate's drain
for rows, side in ((top_row, 1), (bottom_row, 0)):
    for net, y in rows.items():
        xs = [unit_x(i) for i, ends in enumerate(LADDER) if ends[side] == net]
        if net in TAP_DROP:
            xs.append(TAP_DROP[net])
        if net == "n0":
            xs.append(unit_x(1))
        horizontal("Metal2", y, min(xs) - 0.2, max(xs) + 0.2, 0.4)

horizontal("Metal1", top_rail, unit_x(0) - 0.3, unit_x(15) + 1.7, 0.4)
horizontal("Metal1", bottom_rail, unit_x(0) - 0.3, unit_x(15) + 1.7, 0.4)
rail_link = unit_x(15) + 1.5
via("Via1", rail_link, top_rail)
via("Via1", rail_link, bottom_rail)
vertical("Metal2", rail_link, bottom_rail - 0.2, top_rail + 0.2, 0.4)

# ladder vssa to the bus
via("Via1", unit_x(0), bottom_rail)
vertical("Metal2", unit_x(0), bus_y["vssa"] - 0.2, bottom_rail + 0.2, 0.3)
via("Via2", unit_x(0), bus_y["vssa"])
bus_reach["vssa"].append(unit_x(0))

# tap drops in Metal4
for net, x in TAP_DROP.items():
    stack(x, top_row[net], "Metal2", "Metal4")
    vertical("Metal4", x, bus_y[net] - 0.3, top_row[net] + 0.3, LINE_WIDTH)
    via("Via3", x, bus_y[net])
    bus_reach[net].append(x)
for net, x in (("n2", unit_x(5) + 1.0), ("n4", unit_x(6) + 1.0)):
    stack(x, bottom_row[net], "Metal2", "Metal4")
    vertical("Metal4", x, bus_y[net] - 0.3, bottom_row[net] + 0.3, LINE_WIDTH)
    via("Via3", x, bus_y[net])
    bus_reach[net].append(x)

# ---- ladder gate -----------------------------------------------------------------
# PMOS 10/0.13 under the vref end, drain straight up to the n0 end.
gate_x0 = unit_x(1) - 0.66
device("pmos", gate_x0, ROW_Y, w="10u", l="0.13u")
drain_x, source_x = gate_x0 + 0.66, gate_x0 + 0.15

box("Metal1", drain_x - 0.08, ROW_Y + 9.9, drain_x + 0.08, ROW_Y + 10.6)
via("Via1", drain_x, ROW_Y + 10.45)
vertical("Metal2", drain_x, ROW_Y + 10.2, bottom_row["n0"] + 0.2, 0.3)

box("Metal1", gate_x0 - 0.75, bus_y["vref"] - 0.9, source_x + 0.08, bus_y["vref"] - 0.5)
via("Via1", gate_x0 - 0.55, bus_y["vref"] - 0.7)
vertical("Metal2", gate_x0 - 0.55, bus_y["vref"] - 0.9, bus_y["vref"] + 0.25, 0.39)
via("Via2", gate_x0 - 0.55, bus_y["vref"])
bus_reach["vref"].append(gate_x0 - 0.55)

well_tie = gate_x0 + 1.78
box("NWell", gate_x0 - 0.31, ROW_Y - 0.31, well_tie + 0.5, ROW_Y + 10.31)
box("Activ", well_tie - 0.18, ROW_Y + 0.2, well_tie + 0.18, ROW_Y + 9.8)
for n in range(16):
    centred("Cont", well_tie, ROW_Y + 0.5 + 0.6 * n, 0.16, 0.16)
box("Metal1", well_tie - 0.16, ROW_Y + 0.2, well_tie + 0.16, ROW_Y + 9.8)
via("Via1", well_tie, bus_y["vdda"] - 0.6)
vertical("Metal2", well_tie, bus_y["vdda"] - 0.85, bus_y["vdda"] + 0.25, 0.39)
via("Via2", well_tie, bus_y["vdda"])
bus_reach["vdda"].append(well_tie)

gate_contact(gate_x0 + 0.405, ROW_Y, 0.13)
text("Metal2", "ladder_gate", gate_x0 + 0.405, 0.15)


# ============================================================================
# Buses, bars and labels
# ============================================================================
for net in BUSES:
    horizontal("Metal3", bus_y[net], min(bus_reach[net]) - 0.3, max(bus_reach[net]) + 0.3, 0.6)
    text("Metal3", net, min(bus_reach[net]) + 0.3 if net in ("vssa", "vdda", "vin_bus", "vref")
         else max(bus_reach[net]), bus_y[net])
for net in BARS:
    horizontal("Metal3", bar_y[net], min(bar_reach[net]) - 0.3, max(bar_reach[net]) + 0.3, 0.6)
    text("Metal3", net, min(bar_reach[net]), bar_y[net])

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

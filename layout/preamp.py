# ============================================================================
# preamp.py  layout of the auto-zeroed preamplifier, written by KLayout
# ============================================================================

import os

import klayout.db as db

OUTPUT = "build/gds/preamp.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = layout.create_cell("preamp")

# ---- layers ------------------------------------------------------------------
NUMBERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "ThickGateOx": 44, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
}
LAYER = {name: layout.layer(number, 0) for name, number in NUMBERS.items()}
TEXT = {name: layout.layer(NUMBERS[name], 25) for name in
        ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}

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
# Devices
# ============================================================================
# name: kind, w, l, ng, left strip, gate, right strip. Strips alternate from
# the left, so with an even ng both outer strips take the left net.

MOS = {
    # enable and az drivers, power-down, start-up
    "xmenbn": ("nmos", 0.3, 0.13, 1, "vssa", "bias_en", "enb"),
    "xmenbp": ("pmos", 0.6, 0.13, 1, "vdda", "bias_en", "enb"),
    "xmenn":  ("nmos", 0.3, 0.13, 1, "vssa", "enb", "en"),
    "xmenp":  ("pmos", 0.6, 0.13, 1, "vdda", "enb", "en"),
    "xmazbn": ("nmos", 0.3, 0.13, 1, "azb", "az", "vssa"),
    "xmazbp": ("pmos", 0.6, 0.13, 1, "vdda", "az", "azb"),
    "xmazsn": ("nmos", 0.3, 0.13, 1, "azs", "azb", "vssa"),
    "xmazsp": ("pmos", 0.6, 0.13, 1, "vdda", "azb", "azs"),
    "xmtien": ("nmos", 0.3, 0.13, 1, "aztie", "azs", "vssa"),
    "xmtiep": ("pmos", 0.3, 0.13, 1, "vdda", "azs", "aztie"),
    "xmpdn":  ("nmos", 0.3, 0.13, 1, "vssa", "enb", "vbn"),
    "xmpdp":  ("pmos", 0.6, 0.13, 1, "vdda", "en", "vbp"),
    "xmn2e":  ("nmos", 1.0, 0.13, 1, "n2d", "en", "vbp"),
    "xmsr":   ("nmos", 0.3, 0.13, 1, "vssa", "enb", "sup"),
    "xmse":   ("pmos", 0.3, 0.13, 1, "vdda", "enb", "inj"),
    "xmsi":   ("pmos", 0.3, 0.13, 1, "inj", "sup", "vbn"),
    # bias core
    "xmn1":   ("nmos", 8.0, 1.0, 1, "vssa", "vbn", "vbn"),
    "xmn2":   ("nmos", 64.0, 1.0, 8, "rb", "vbn", "n2d"),
    "xmp1":   ("pmos", 2.0, 4.0, 1, "vdda", "vbp", "vbn"),
    "xmp2":   ("pmos", 2.0, 4.0, 1, "vdda", "vbp", "vbp"),
    "xmsu":   ("pmos", 2.0, 4.0, 1, "vdda", "vbp", "sup"),
    # T-switches and clamps, mirrored about the pair's axis
    "xsa1":   ("nmosHV", 2.0, 0.45, 1, "vx", "azs", "mida"),
    "xsat":   ("nmos", 0.3, 0.13, 1, "mida", "aztie", "vssa"),
    "xsa2":   ("nmosHV", 2.0, 0.45, 1, "mida", "azs", "op"),
    "xmcla":  ("nmos", 1.0, 1.0, 1, "on", "op", "op"),
    "xmclb":  ("nmos", 1.0, 1.0, 1, "on", "on", "op"),
    "xsb2":   ("nmosHV", 2.0, 0.45, 1, "on", "azs", "midb"),
    "xsbt":   ("nmos", 0.3, 0.13, 1, "vssa", "aztie", "midb"),
    "xsb1":   ("nmosHV", 2.0, 0.45, 1, "midb", "azs", "hold"),
    # input pair as a common-centroid quad, dummies at the ends
    "xmpd1":  ("pmos", 8.0, 0.25, 2, "cs", "cs", "cs"),
    "xmpa1":  ("pmos", 8.0, 0.25, 2, "cs", "vx", "op"),
    "xmpb1":  ("pmos", 8.0, 0.25, 2, "cs", "hold", "on"),
    "xmpb2":  ("pmos", 8.0, 0.25, 2, "cs", "hold", "on"),
    "xmpa2":  ("pmos", 8.0, 0.25, 2, "cs", "vx", "op"),
    "xmpd2":  ("pmos", 8.0, 0.25, 2, "cs", "cs", "cs"),
    # tail
    "xmt":    ("pmos", 16.0, 4.0, 8, "vdda", "vbp", "cs"),
}

# Quad members left of the axis lead their inner strips out on the left
INNER_LEFT = {"xmpa1", "xmpb1"}
DUMMIES    = {"xmpd1", "xmpd2"}


# ============================================================================
# Rows
# ============================================================================
# Each row is a line of devices between Metal3 buses: gates drop to the
# buses below, strips rise to the buses above, and a net found on one side
# only is taken there. Both bus lists run outward from the row. "tie" is a
# substrate tie slot, and a tuple is one NWell (its net, then its slots,
# "tie" being a well tie).

ROWS = [
    ("bias",
     ["vbn", "vbp", "vssa"],
     ["vssa", "vdda", "vbn", "vbp", "sup", "n2d", "rb"],
     ["tie", "xmn1", "xmn2", "tie",
      ("vdda", ["tie", "xmp1", "xmp2", "xmsu"])]),
    ("logic",
     ["vssa", "az", "azb", "azs", "enb", "en", "bias_en", "sup"],
     ["vssa", "vdda", "azb", "azs", "aztie", "enb", "en", "inj", "sup", "n2d", "vbp", "vbn"],
     ["tie", "xmenbn", "xmenn", "xmpdn", "xmsr", "xmn2e", "tie", "xmazbn", "xmazsn", "xmtien",
      ("vdda", ["tie", "xmazbp", "xmazsp", "xmtiep", "xmenbp", "xmenp", "xmpdp", "xmse", "xmsi"])]),
    ("switch",
     ["vssa", "azs", "aztie", ("op", "on")],
     ["vx", "hold", "mida", "midb", "vssa", "op", "on"],
     ["tie", "xsa1", "xsat", "xsa2", "xmcla", "tie", "xmclb", "xsb2", "xsbt", "xsb1", "tie"]),
    ("quad",
     ["vx", "hold"],
     ["cs", "op", "vssa", "on"],
     [("cs", ["tie", "xmpd1", "xmpa1", "xmpb1", "xmpb2", "xmpa2", "xmpd2", "tie"])]),
    ("tail",
     ["cs", "vbp"],
     ["vdda"],
     [("vdda", ["tie", "xmt", "tie"])]),
]

# What each row puts on the pair's axis: a slot's centre, the left edge of
# the well that a slot opens, or the row's middle. The bias row starts at
# ROWS_X instead.
AXIS_ITEM = {"bias": None, "logic": (10, "well"), "switch": (5, "centre"),
             "quad": (None, "middle"), "tail": (None, "middle")}

TRACK     = 0.9      # bus pitch
BUS_WIDTH = 0.4
JOG       = 0.6      # strip jogs and source bars above the activ
GATE_VIA  = 1.1      # gate Via1 below the activ
TIE_DROP  = 2.0      # tie activ below the row's activ
MARGIN    = 0.95     # activ edge to the slot edge
ROW_GAP   = 1.6      # last bus above to the next row's first bus below
BASE_Y    = 2.0      # lowest bus of the bias row
AXIS_X    = 49.5
ROWS_X    = 25.0     # left edge of the bias row


def pitch(length):
    return length + 0.38


def activ_width(name):
    length, fingers = MOS[name][2:4]
    return 0.3 + fingers * pitch(length)


def finger_width(name):
    return MOS[name][1] / MOS[name][3]


# ---- vertical plan -------------------------------------------------------------
# A tuple in a bus list is one track shared by nets whose spans do not meet.
def tracks(entry):
    return entry if isinstance(entry, tuple) else (entry,)


row_y = {}
bus_y = {}
cursor = BASE_Y
for name, below, above, items in ROWS:
    flat = [item for entry in items for item in (entry[1] if isinstance(entry, tuple) else [entry])]
    height = max(finger_width(item) for item in flat if item in MOS)
    for n, track in enumerate(reversed(below)):
        for net in tracks(track):
            bus_y[(name, "below", net)] = cursor + TRACK * n
    y = cursor + TRACK * (len(below) - 1) + 2.8
    row_y[name] = y
    for n, track in enumerate(above):
        for net in tracks(track):
            bus_y[(name, "above", net)] = y + height + 1.6 + TRACK * n
    cursor = y + height + 1.6 + TRACK * (len(above) - 1) + ROW_GAP

reach = {key: [] for key in bus_y}


def bus_for(row, net, prefer):
    other = "below" if prefer == "above" else "above"
    for side in (prefer, other):
        if (row, side, net) in bus_y:
            return (row, side, net)
    raise KeyError(f"{net} has no bus on row {row}")


def riser(row, net, x, y, prefer):
    """Metal2 from a Via1 at (x, y) to the net's bus on this row."""
    key = bus_for(row, net, prefer)
    target = bus_y[key]
    via("Via1", x, y)
    vertical("Metal2", x, min(y, target) - 0.2, max(y, target) + 0.2, 0.3)
    via("Via2", x, target)
    reach[key].append(x)


# ---- one transistor ------------------------------------------------------------
def transistor(row, name, x, y):
    kind, width, length, fingers, left, gate, right = MOS[name]
    device(kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=f"{fingers}")
    finger = width / fingers
    span = activ_width(name)
    strips = [x + 0.15 + pitch(length) * k for k in range(fingers + 1)]
    top = y + finger

    # gate: poly bar below the fingers, one contact in the middle
    first, last = x + 0.34, x + 0.34 + pitch(length) * (fingers - 1) + length
    if fingers == 1:
        gate_x = (first + last) / 2
        box("GatPoly", first, y - 0.4, last, y - 0.1)
    else:
        gate_x = x + span / 2
        box("GatPoly", first, y - 0.62, last, y - 0.18)
    box("GatPoly", gate_x - 0.15, y - 0.62, gate_x + 0.15, y - 0.32)
    centred("Cont", gate_x, y - 0.47, 0.16, 0.16)
    box("Metal1", gate_x - 0.13, y - GATE_VIA - 0.2, gate_x + 0.13, y - 0.34)
    if kind == "nmosHV":
        box("ThickGateOx", x - 0.27, y - 0.9, x + span + 0.27, top + 0.52)

    left_x, right_x = x - 0.45, x + span + 0.45
    if name in DUMMIES:
        # every strip and the gate on the well net
        for strip in strips:
            box("Metal1", strip - 0.08, top - 0.1, strip + 0.08, top + JOG + 0.15)
        box("Metal1", strips[1] - 0.08, y - 0.4, strips[1] + 0.08, y + 0.1)
        outer = left_x if name == "xmpd1" else right_x
        horizontal("Metal1", top + JOG, min(strips[0] - 0.08, outer), max(strips[-1] + 0.08, outer), 0.3)
        riser(row, "cs", outer, top + JOG, "above")
        return
    riser(row, gate, gate_x, y - GATE_VIA, "below")

    if fingers == 1:
        for strip, net, outer in ((strips[0], left, left_x), (strips[1], right, right_x)):
            box("Metal1", strip - 0.08, top - 0.1, strip + 0.08, top + JOG + 0.15)
            horizontal("Metal1", top + JOG, min(strip - 0.08, outer), max(strip + 0.08, outer), 0.3)
            riser(row, net, outer, top + JOG, "above")
        return

    # outer strips to a Metal1 bar above, inner strips to a Metal2 bar across the middle
    inner_side = left_x if name in INNER_LEFT else right_x
    outer_side = right_x if name in INNER_LEFT else left_x
    for strip in strips[0::2]:
        box("Metal1", strip - 0.08, top - 0.1, strip + 0.08, top + JOG + 0.15)
    horizontal("Metal1", top + JOG, min(strips[0] - 0.08, outer_side), max(strips[-1] + 0.08, outer_side), 0.3)
    riser(row, left, outer_side, top + JOG, "above")
    middle = y + finger / 2
    for strip in strips[1::2]:
        via("Via1", strip, middle)
    horizontal("Metal2", middle, min(strips[1], inner_side), max(strips[-2], inner_side), 0.3)
    key = bus_for(row, right, "above")
    vertical("Metal2", inner_side, min(middle, bus_y[key]) - 0.2, max(middle, bus_y[key]) + 0.2, 0.3)
    via("Via2", inner_side, bus_y[key])
    reach[key].append(inner_side)


# ---- ties --------------------------------------------------------------------
def tie_strip(y, x0, x1, substrate):
    """Activ strip with contacts every 0.6 um, Metal1 over it."""
    box("Activ", x0, y, x1, y + 0.36)
    if substrate:
        box("pSD", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.46)
    count = int((x1 - x0 - 0.3) / 0.6) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.3
    for n in range(count):
        centred("Cont", start + 0.6 * n, y + 0.18, 0.16, 0.16)
    box("Metal1", x0, y + 0.02, x1, y + 0.34)


def slot_width(item):
    return 1.0 if item == "tie" else activ_width(item) + 2 * MARGIN


# ---- draw the rows -------------------------------------------------------------
for name, below, above, items in ROWS:
    y = row_y[name]
    tie_y = y - TIE_DROP

    # x of every slot from a left edge at 0
    x, places = 0.0, []
    for entry in items:
        if isinstance(entry, tuple):
            x += 0.2
            for item in entry[1]:
                places.append((item, x))
                x += slot_width(item)
            x += 0.2
        else:
            places.append((entry, x))
            x += slot_width(entry)
    total = x
    anchor = AXIS_ITEM[name]
    if anchor is None:
        shift = ROWS_X
    elif anchor[1] == "middle":
        shift = AXIS_X - total / 2
    elif anchor[1] == "centre":
        item, at = places[anchor[0]]
        shift = AXIS_X - (at + slot_width(item) / 2)
    else:
        shift = AXIS_X - (places[anchor[0]][1] - 0.2)

    # devices, ties and wells
    x = shift
    substrate_from = x
    for entry in items:
        if isinstance(entry, tuple):
            net, slots = entry
            well_x0 = x
            x += 0.2
            tallest = max(finger_width(item) for item in slots if item in MOS)
            for item in slots:
                if item == "tie":
                    riser(name, net, x + 0.5, tie_y + 0.18, "above")
                else:
                    transistor(name, item, x + MARGIN, y)
                x += slot_width(item)
            x += 0.2
            box("NWell", well_x0, tie_y - 0.4, x, y + tallest + 0.31)
            if well_x0 - 0.45 > substrate_from + 0.3:
                tie_strip(tie_y, substrate_from, well_x0 - 0.45, True)
            tie_strip(tie_y, well_x0 + 0.3, x - 0.3, False)
            substrate_from = x + 0.45
        elif entry == "tie":
            riser(name, "vssa", x + 0.5, tie_y + 0.18, "below")
            x += 1.0
        else:
            transistor(name, entry, x + MARGIN, y)
            x += slot_width(entry)
    if x - 0.3 > substrate_from:
        tie_strip(tie_y, substrate_from, x, True)



# ============================================================================
# Resistor bank
# ============================================================================
# Left of the rows, every body ending at one height below the pair's load
# buses. Each load is two halves in series, joined at the bottom, so the
# bank stays as short as the rows. The halves stand in the order la1 lb1
# lb2 la2, so a linear gradient in sheet resistance cancels between the
# loads, and dummies stand at the ends.

BANK_X    = 1.0
BANK_STEP = 2.0
BANK_TOP  = 72.6

# name, kind, w, l, upper end, lower end
BANK = [
    ("xrld1", "rhigh", 1.0, 63.5, "vssa", "vssa"),
    ("xrla1", "rhigh", 1.0, 63.5, "op", "nla"),
    ("xrlb1", "rhigh", 1.0, 63.5, "on", "nlb"),
    ("xrlb2", "rhigh", 1.0, 63.5, "vssa", "nlb"),
    ("xrla2", "rhigh", 1.0, 63.5, "vssa", "nla"),
    ("xrld2", "rhigh", 1.0, 63.5, "vssa", "vssa"),
    ("xrbh", "rhigh", 1.0, 53.5, "rbm", "rb"),
    ("xrbp1", "rppd", 0.5, 62.3, "rbm", "nbp"),
    ("xrbp2", "rppd", 0.5, 62.3, "vssa", "nbp"),
]

ends = {}
for index, (name, kind, width, length, upper, lower) in enumerate(BANK):
    x = BANK_X + BANK_STEP * index
    # rbh sits higher, its lower end on the rb bus
    bottom = bus_y[("bias", "above", "rb")] + 0.6 if name == "xrbh" else BANK_TOP - length
    device(kind, x, bottom, w=f"{width:g}u", l=f"{length:g}u", b="0")
    centre = x + width / 2
    for net, y in ((upper, bottom + length + 0.28), (lower, bottom - 0.28)):
        ends.setdefault(net, []).append((centre, y))

# series joints at the lower ends, Metal1, and Metal2 for nla, which
# passes over the nlb joint
for net in ("nla", "nlb", "nbp"):
    (x0, y), (x1, _) = sorted(ends[net])
    if net == "nla":
        via("Via1", x0, y)
        via("Via1", x1, y)
        horizontal("Metal2", y, x0 - 0.3, x1 + 0.3, 0.3)
    else:
        horizontal("Metal1", y, x0 - 0.3, x1 + 0.3, 0.3)

# rbm: upper ends of rbh and rbp1
(x0, y0), (x1, y1) = sorted(ends["rbm"])
vertical("Metal1", x1, min(y0, y1) - 0.15, max(y0, y1) + 0.15, 0.4)
horizontal("Metal1", max(y0, y1), x0 - 0.3, x1 + 0.2, 0.3)
text("Metal1", "rbm", x1, max(y0, y1))

# upper ends up to the pair's buses, lower ends down to the bias row's
for net, x, y in [(net, x, y) for net in ("op", "on", "vssa", "rb") for x, y in ends[net]]:
    if net == "rb":
        key = ("bias", "above", "rb")
    elif y > BANK_TOP:
        key = ("quad", "above", net)
    else:
        key = ("bias", "below", net)
    via("Via1", x, y)
    vertical("Metal2", x, min(y, bus_y[key]) - 0.2, max(y, bus_y[key]) + 0.2, 0.3)
    via("Via2", x, bus_y[key])
    reach[key].append(x)


# ============================================================================
# Capacitors
# ============================================================================
# Both MIMs stand right of the rows with their top plates led out to the
# left on TopMetal1, then down to Metal3 beside the plate.

CAP_X  = 79.0
VSSA_X = 75.0
VDDA_X = 74.0


def mim(size, y_tab, y_strap, key):
    """MIM with its lower left corner placed so the tab is at y_tab."""
    y0 = y_tab - 8.0 if size > 10 else y_tab - size / 2
    device("cmim", CAP_X, y0, w=f"{size:g}u", l=f"{size:g}u")
    tab_x = CAP_X - 2.0
    box("TopMetal1", tab_x - 0.8, y_tab - 1.0, CAP_X + 0.6, y_tab + 1.0)
    centred("TopVia1", tab_x, y_tab, 0.42, 0.42)
    centred("Metal5", tab_x, y_tab, 1.0, 1.0)
    stack(tab_x, y_tab, "Metal3", "Metal5")
    reach[key].append(tab_x)

    # lower plate to the vssa spine
    horizontal("Metal5", y_strap, VSSA_X - 0.3, CAP_X, 0.6)
    via("Via4", VSSA_X, y_strap)
    return y0


mim(32.6, bus_y[("quad", "below", "hold")], 70.0, ("quad", "below", "hold"))
mim(5.0, bus_y[("bias", "above", "sup")], bus_y[("bias", "above", "sup")] - 1.8, ("bias", "above", "sup"))


# ============================================================================
# Links, buses and labels
# ============================================================================
# Metal4 verticals join a net's buses on different rows.

hold_riser = reach[("switch", "above", "hold")][0]
vx_riser   = reach[("switch", "above", "vx")][0]
LINKS = [
    ("vbn", 19.6, [("logic", "above"), ("bias", "below"), ("bias", "above")]),
    ("vbp", 20.6, [("logic", "above"), ("tail", "below"), ("bias", "below"), ("bias", "above")]),
    ("sup", 21.6, [("logic", "below"), ("logic", "above"), ("bias", "above")]),
    ("n2d", 22.6, [("logic", "above"), ("bias", "above")]),
    ("enb", 27.0, [("logic", "below"), ("logic", "above")]),
    ("en", 28.0, [("logic", "below"), ("logic", "above")]),
    ("azb", AXIS_X - 1.5, [("logic", "below"), ("logic", "above")]),
    ("azs", AXIS_X - 0.5, [("logic", "below"), ("logic", "above"), ("switch", "below")]),
    ("aztie", AXIS_X + 0.5, [("logic", "above"), ("switch", "below")]),
    ("op", AXIS_X - 14.5, [("switch", "below"), ("switch", "above"), ("quad", "above")]),
    ("on", AXIS_X + 14.5, [("switch", "below"), ("switch", "above"), ("quad", "above")]),
    ("hold", hold_riser, [("switch", "above"), ("quad", "below")]),
    ("vx", vx_riser, [("switch", "above"), ("quad", "below")]),
    ("cs", AXIS_X, [("quad", "above"), ("tail", "below")]),
]
LINKS.append(("vdda", VDDA_X, [(row, side) for row, side, net in bus_y if net == "vdda"]))
LINKS.append(("vssa", VSSA_X, [(row, side) for row, side, net in bus_y if net == "vssa"]))

for net, x, places in LINKS:
    heights = [bus_y[(row, side, net)] for row, side in places]
    vertical("Metal4", x, min(heights) - 0.2, max(heights) + 0.2, 0.3)
    for row, side in places:
        via("Via3", x, bus_y[(row, side, net)])
        reach[(row, side, net)].append(x)

# The vx line runs as far left of the pair as the hold line runs right.
hold_end = max(reach[("quad", "below", "hold")])
reach[("quad", "below", "vx")].append(2 * AXIS_X - hold_end)

for key, xs in reach.items():
    if xs:
        horizontal("Metal3", bus_y[key], min(xs) - 0.3, max(xs) + 0.3, BUS_WIDTH)

LABELS = {
    "vx": ("quad", "below"), "op": ("quad", "above"),
    "on": ("quad", "above"), "az": ("logic", "below"), "bias_en": ("logic", "below"),
    "vdda": ("bias", "above"), "vssa": ("bias", "above"), "hold": ("quad", "below"),
    "azs": ("logic", "above"), "aztie": ("logic", "above"), "azb": ("logic", "above"),
    "en": ("logic", "above"), "enb": ("logic", "above"), "inj": ("logic", "above"),
    "vbn": ("bias", "above"), "vbp": ("bias", "above"), "sup": ("bias", "above"),
    "n2d": ("bias", "above"), "rb": ("bias", "above"), "cs": ("quad", "above"),
    "mida": ("switch", "above"), "midb": ("switch", "above"),
}
for net, (row, side) in LABELS.items():
    text("Metal3", net, min(reach[(row, side, net)]), bus_y[(row, side, net)])

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

# ============================================================================
# latch.py  layout of the StrongARM latch, written by KLayout
# ============================================================================

import os

import klayout.db as db

OUTPUT = "build/gds/latch.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = layout.create_cell("latch")

# ---- layers ------------------------------------------------------------------
NUMBERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50,
}
LAYER = {name: layout.layer(number, 0) for name, number in NUMBERS.items()}
TEXT = {name: layout.layer(NUMBERS[name], 25) for name in ("Metal3", "Metal4")}

# Metal below and above each cut, the cut's size and its pads
VIAS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.39),
    "Via2": ("Metal2", "Metal3", 0.19, 0.39),
    "Via3": ("Metal3", "Metal4", 0.19, 0.39),
}


def box(layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(name, x, y):
    lower, upper, cut, pad = VIAS[name]
    centred(name, x, y, cut, cut)
    centred(lower, x, y, pad, pad)
    centred(upper, x, y, pad, pad)


def text(layer, name, x, y):
    cell.shapes(TEXT[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def vertical(layer, x, y0, y1, width):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(layer, y, x0, x1, width):
    box(layer, x0, y - width / 2, x1, y + width / 2)


# ---- kit devices ---------------------------------------------------------------
# One variant cell for each set of parameters, made one at a time.
variants = {}


def variant(kind, w, l):
    key = (kind, w, l)
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    return variants[key]


def activ_size(kind, w, l):
    extent = variant(kind, w, l).dbbox_per_layer(LAYER["Activ"])
    return extent.width(), extent.height()


def device(kind, x, y, w, l):
    cell.insert(db.DCellInstArray(variant(kind, w, l).cell_index(), db.DTrans(db.DVector(x, y))))


# ============================================================================
# Floor plan
# ============================================================================
# Rows from the preamp's side (top) down: the input quad, the tail and its
# stop devices, the cross-coupled PMOS, the cross-coupled NMOS with the
# reset devices, the hold latch, the clock gating. Each row has a channel of
# Metal3 tracks above it, every terminal rises on Metal2 to its net's track,
# and Metal4 spines join a net's tracks across channels. Every row is
# mirrored about x = 0, with the fn, outn side on the left.

SLOT       = 2.6     # one transistor, risers at both sides and on the gate
TIE_SLOT   = 1.2
RISER      = 0.35    # S/D riser from the slot edge
TRACK      = 0.7     # Metal3 track pitch
TRACK_LINE = 0.3
SPINE_LINE = 0.3
ROW_GAP    = 1.9     # top track of a channel to the activ of the row above

# name, w, l, left net, gate net, right net
ROWS = [
    ("pmos", [
        ("dummy", 5, 0.5, "vdda", "vdda", "vdda"),
        ("xm1a", 5, 0.5, "fn", "ip", "tail"),
        ("xm2a", 5, 0.5, "tail", "in", "fp"),
        ("dummy", 5, 0.5, "vdda", "vdda", "vdda"),
        ("xm2b", 5, 0.5, "fp", "in", "tail"),
        ("xm1b", 5, 0.5, "tail", "ip", "fn"),
        ("dummy", 5, 0.5, "vdda", "vdda", "vdda"),
    ], [["tail"], ["vdda"], ["fn"], ["fp"], ["vdda"], ["in"], ["ip"], ["vdda"]]),
    ("pmos", [
        ("xsa2", 0.5, 0.13, "tail", "outn", "stop_a"),
        ("xsa1", 0.5, 0.13, "stop_a", "outp", "top"),
        ("xmt", 0.3, 1, "top", "rst", "vdda"),
        ("xsb1", 0.5, 0.13, "top", "outn", "stop_b"),
        ("xsb2", 0.5, 0.13, "stop_b", "outp", "tail"),
    ], [["stop_a", "stop_b"], ["top"], ["vdda"], ["outn"], ["outp"], ["vdda"], ["rst"], ["tail"], ["vdda"]]),
    ("pmos", [
        ("xm3", 1, 0.5, "fn", "outp", "outn"),
        ("xm4", 1, 0.5, "outp", "outn", "fp"),
    ], [["fn", "fp"], ["vdda"], ["outn"], ["outp"], ["vdda"]]),
    ("nmos", [
        ("xr3", 0.3, 0.13, "outn", "rst", "vssa"),
        ("xr1", 0.3, 0.13, "fn", "rst", "vssa"),
        ("xm5", 1, 0.5, "vssa", "outp", "outn"),
        ("xm6", 1, 0.5, "outp", "outn", "vssa"),
        ("xr2", 0.3, 0.13, "vssa", "rst", "fp"),
        ("xr4", 0.3, 0.13, "vssa", "rst", "outp"),
    ], [["fn", "fp"], ["rst"], ["vssa"], ["outn"], ["outp"], ["vssa"]]),
    ("pmos", [
        ("xl1_pc", 0.5, 0.13, "q_c", "bias_off", "q_a"),
        ("xl1_pa", 0.5, 0.13, "q_a", "outn", "vdda"),
        ("xl1_pb", 0.5, 0.13, "q_c", "qb", "q"),
        ("xl2_pb", 0.5, 0.13, "qb", "q", "qb_a"),
        ("xl2_pa", 0.5, 0.13, "vdda", "outp", "qb_a"),
        ("xo_p", 0.6, 0.13, "vdda", "qb", "comp"),
    ], [["q_a", "qb_a"], ["q_c", "comp"], ["bias_off"], ["q"], ["qb"], ["vdda"], ["outn", "outp"], ["vdda"]]),
    ("nmos", [
        ("xl1_nc", 0.15, 0.13, "vssa", "bias_off", "q"),
        ("xl1_na", 0.15, 0.13, "q", "outn", "vssa"),
        ("xl1_nb", 0.15, 0.13, "vssa", "qb", "q"),
        ("xl2_nb", 0.15, 0.13, "qb", "q", "vssa"),
        ("xl2_na", 0.15, 0.13, "vssa", "outp", "qb"),
        ("xo_n", 0.3, 0.13, "vssa", "qb", "comp"),
    ], [["q"], ["qb"], ["bias_off"], ["comp"], ["vssa"], ["outn", "outp"], ["vssa"]]),
    ("pmos", [
        ("xgi_p", 0.3, 0.13, "vdda", "bias_en", "bias_off"),
        ("xgn_p1", 0.6, 0.13, "vdda", "clk", "nor_a"),
        ("xgn_p2", 0.6, 0.13, "nor_a", "az", "nor_b"),
        ("xgn_p3", 0.6, 0.13, "nor_b", "bias_off", "eval"),
        ("xgr_p", 0.6, 0.13, "vdda", "eval", "rst"),
    ], [["nor_a", "nor_b"], ["bias_off"], ["eval"], ["rst"], ["bias_en"], ["clk"], ["az"], ["vdda"]]),
    # xganta and xgantb only add gate area on bias_en, which keeps the
    # converter's route to it under the kit's antenna ratio.
    ("nmos", [
        ("xganta", 0.3, 1, "vssa", "bias_en", "vssa"),
        ("xgi_n", 0.15, 0.13, "vssa", "bias_en", "bias_off"),
        ("xgn_n1", 0.15, 0.13, "vssa", "clk", "eval"),
        ("xgn_n2", 0.15, 0.13, "eval", "az", "vssa"),
        ("xgn_n3", 0.15, 0.13, "vssa", "bias_off", "eval"),
        ("xgr_n", 0.3, 0.13, "vssa", "eval", "rst"),
        ("xgantb", 0.3, 1, "vssa", "bias_en", "vssa"),
    ], [["bias_off"], ["eval"], ["rst"], ["bias_en"], ["clk"], ["az"], ["vssa"]]),
]

# Metal4 spine of every net with tracks in more than one channel. Two nets
# may share an x where their spans do not meet (tail above rst, the input
# legs above everything else).
SPINES = {
    "rst": [0.0], "tail": [0.0],
    "fn": [-1.6], "fp": [1.6], "outn": [-2.4], "outp": [2.4],
    "q": [-3.2], "qb": [3.2], "bias_off": [-4.0], "comp": [4.0],
    "eval": [-0.8], "clk": [0.8], "az": [-1.6], "bias_en": [1.6],
    "vdda": [-9.5, 9.5], "vssa": [-10.3, 10.3],
}
INPUT_LEGS = {"ip": -0.8, "in": 0.8}
MATCHED = [("fn", "fp"), ("outn", "outp"), ("ip", "in")]
PARTNER = {first: second for first, second in MATCHED} | {second: first for first, second in MATCHED}

# x positions that each track must reach, per channel
reach = [{net: [] for track in tracks for net in track} for _, _, tracks in ROWS]


def slot_count(slots):
    return SLOT * len(slots) + 2 * TIE_SLOT


# ---- heights -------------------------------------------------------------------
# Rows are stacked from the bottom: activ, jogs, then the channel's tracks.
# A supply may hold several tracks of a channel as shields. Its risers go
# to the lowest one, and every one of them reaches both of its spines.
SUPPLIES = ("vdda", "vssa")
row_y, jog_y, row_height = [0.0] * len(ROWS), [0.0] * len(ROWS), [0.0] * len(ROWS)
track_y, shield_y = [{} for _ in ROWS], [{net: [] for net in SUPPLIES} for _ in ROWS]
y = 1.6
for index in reversed(range(len(ROWS))):
    kind, slots, tracks = ROWS[index]
    height = max([activ_size(kind, w, l)[1] for _, w, l, *_ in slots] + [0.36])
    row_y[index], row_height[index] = y, height
    jog_y[index] = y + height + 0.45
    for position, track in enumerate(tracks):
        for net in track:
            level = jog_y[index] + 0.6 + TRACK * position
            if net in SUPPLIES:
                shield_y[index][net].append(level)
            track_y[index].setdefault(net, level)
    y = jog_y[index] + 0.6 + TRACK * (len(tracks) - 1) + ROW_GAP
top_edge = y - ROW_GAP + 1.2


# ============================================================================
# Transistor rows
# ============================================================================

def riser(index, net, x, start):
    """Metal2 from a pad up to the net's track, Via2 at the end."""
    target = track_y[index][net]
    top = max(target, track_y[index].get(PARTNER.get(net), target))
    vertical("Metal2", x, start - 0.25, top + 0.25, 0.3)
    via("Via2", x, target)
    reach[index][net].append(x)


def gate_contact(x, y_activ, length):
    """Poly pad, contact and Metal1 below the channel, Via1 for the gate's riser."""
    box("GatPoly", x - length / 2, y_activ - 0.4, x + length / 2, y_activ - 0.1)
    box("GatPoly", x - 0.15, y_activ - 0.62, x + 0.15, y_activ - 0.32)
    centred("Cont", x, y_activ - 0.47, 0.16, 0.16)
    box("Metal1", x - 0.13, y_activ - 1.3, x + 0.13, y_activ - 0.34)
    via("Via1", x, y_activ - 1.1)


def transistor(index, kind, slot_x, w, l, left, gate, right):
    width, height = activ_size(kind, w, l)
    centre = slot_x + SLOT / 2
    device(kind, centre - width / 2, row_y[index], w, l)
    jog = jog_y[index]

    # source and drain up to the jogs
    for strip, riser_x, net in ((centre - width / 2 + 0.15, slot_x + RISER, left),
                                (centre + width / 2 - 0.15, slot_x + SLOT - RISER, right)):
        box("Metal1", strip - 0.08, row_y[index] + height - 0.1, strip + 0.08, jog + 0.2)
        box("Metal1", min(strip, riser_x) - 0.08, jog - 0.2, max(strip, riser_x) + 0.08, jog + 0.2)
        via("Via1", riser_x, jog)
        riser(index, net, riser_x, jog)

    gate_contact(centre, row_y[index], l)
    riser(index, gate, centre, row_y[index] - 1.1)


def tie(index, kind, slot_x):
    """Well or substrate tie across the row's height, to vdda or vssa."""
    x = slot_x + TIE_SLOT / 2
    y0, y1 = row_y[index], row_y[index] + row_height[index]
    box("Activ", x - 0.18, y0, x + 0.18, y1)
    if kind == "nmos":
        box("pSD", x - 0.28, y0 - 0.1, x + 0.28, y1 + 0.1)
    count = int((y1 - y0 - 0.3) / 0.6) + 1
    start = (y0 + y1) / 2 - (count - 1) * 0.3
    for n in range(count):
        centred("Cont", x, start + 0.6 * n, 0.16, 0.16)
    box("Metal1", x - 0.16, y0, x + 0.16, jog_y[index] + 0.2)
    via("Via1", x, jog_y[index])
    riser(index, "vdda" if kind == "pmos" else "vssa", x, jog_y[index])


for index, (kind, slots, tracks) in enumerate(ROWS):
    x = -slot_count(slots) / 2
    tie(index, kind, x)
    x += TIE_SLOT
    for _, w, l, left, gate, right in slots:
        transistor(index, kind, x, w, l, left, gate, right)
        x += SLOT
    tie(index, kind, x)

# ---- wells -----------------------------------------------------------------------
# One NWell over each run of PMOS rows, as wide as its widest row.
index = 0
while index < len(ROWS):
    if ROWS[index][0] != "pmos":
        index += 1
        continue
    last = index
    while last + 1 < len(ROWS) and ROWS[last + 1][0] == "pmos":
        last += 1
    half = max(slot_count(ROWS[n][1]) for n in range(index, last + 1)) / 2
    box("NWell", -half, row_y[last] - 0.31, half, row_y[index] + row_height[index] + 0.31)
    index = last + 1


# ============================================================================
# Spines, tracks and labels
# ============================================================================

for net, xs in SPINES.items():
    levels = [track_y[index][name] for index in range(len(ROWS)) for name in (net, PARTNER.get(net))
              if name in track_y[index]]
    levels += [level for index in range(len(ROWS)) for level in shield_y[index].get(net, [])]
    for x in xs:
        vertical("Metal4", x, min(levels) - 0.2, max(levels) + 0.2, SPINE_LINE)
        for index in range(len(ROWS)):
            if net in track_y[index]:
                for level in shield_y[index].get(net) or [track_y[index][net]]:
                    via("Via3", x, level)
                reach[index][net].append(x)

# The input legs both run from the top edge down to the lower of the two
# tracks, so both inputs carry the same wire.
entry = min(track_y[0]["ip"], track_y[0]["in"])
for net, x in INPUT_LEGS.items():
    vertical("Metal4", x, entry - 0.25, top_edge, SPINE_LINE)
    via("Via3", x, track_y[0][net])
    reach[0][net].append(x)
    text("Metal4", net, x, top_edge - 0.2)

# Each track of a matched pair is stretched to the mirror of its partner's
# span. A latch deciding on 1 mV needs the pair's wiring to match to a few
# tenths of a femtofarad.
for first, second in MATCHED:
    for levels in reach:
        if first in levels and second in levels:
            low = min(min(levels[first]), -max(levels[second]))
            high = max(max(levels[first]), -min(levels[second]))
            levels[first] += [low, high]
            levels[second] += [-high, -low]

# The ip and in risers are not mirror images of each other, so every track
# of the quad's channel spans the inputs' tracks, and both cross the same wires.
for net in reach[0]:
    reach[0][net] += reach[0]["ip"]

for index, (_, _, tracks) in enumerate(ROWS):
    for track in tracks:
        if track[0] in SUPPLIES:
            continue
        spans = sorted((min(reach[index][net]), max(reach[index][net]), net) for net in track)
        for (_, right, _), (left, _, _) in zip(spans, spans[1:]):
            assert left - right > 0.7, f"tracks {track} meet in row {index}"
        for left, right, net in spans:
            horizontal("Metal3", track_y[index][net], left - 0.2, right + 0.2, TRACK_LINE)
    for net, levels in shield_y[index].items():
        for level in levels:
            horizontal("Metal3", level, min(reach[index][net]) - 0.2, max(reach[index][net]) + 0.2, TRACK_LINE)

for net in set(SPINES) - {"ip", "in"}:
    assert sum(net in levels for levels in track_y) > 1 or net in ("vdda", "vssa"), net
for index, levels in enumerate(track_y):
    for net in levels:
        if sum(net in other for other in track_y) > 1:
            assert net in SPINES, f"{net} has tracks in several channels and no spine"

# ports and probed nets, each on its first track
LABELS = ["clk", "az", "bias_en", "comp", "vdda", "vssa",
          "fn", "fp", "outp", "outn", "tail", "rst", "q", "qb", "eval"]
for net in LABELS:
    index = next(n for n, levels in enumerate(track_y) if net in levels)
    text("Metal3", net, min(reach[index][net]), track_y[index][net])

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

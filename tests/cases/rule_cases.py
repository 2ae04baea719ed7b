# ============================================================================
# rule_cases.py  known-good and known-bad layouts for rule scripts
# ============================================================================
# Usage: $PYTHON_EXE tests/cases/rule_cases.py [OUTDIR]   (default build/rule_cases)

import os
import sys

import klayout.db as db

# ---- kit layers -------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)
IND       = (27, 0)

DBU = 0.001


def draw(shapes):
    """shapes: (layer, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("top")
    for gds, x1, y1, x2, y2 in shapes:
        index = layout.layer(*gds)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return layout


# ---- LU.b -------------------------------------------------------------------
# One substrate tie (Activ under pSD) at x = 0 to 1. The N+ strip starts at
# x = 4, so its far edge sets the distance to the tie.
TIE = [(ACTIV, 0, 0, 1, 5), (PSD, -0.2, -0.2, 1.2, 5.2)]


def n_strip(far_edge_um):
    return (ACTIV, 4, 0, 1 + far_edge_um, 5)


def lu_far():
    return draw(TIE + [n_strip(25)])


def lu_near():
    return draw(TIE + [n_strip(15)])


def lu_nwell():
    # N+ inside NWell is an NWell tie, which LU.b leaves alone
    return draw(TIE + [n_strip(15), (ACTIV, 30, 0, 45, 5), (NWELL, 29, -1, 46, 6)])


def lu_untied():
    return draw([n_strip(15)])


# ---- LU.a -------------------------------------------------------------------
# The same plan inside NWell: an NWell tie (N+) at x = 0 to 1, a P+ strip
# from x = 4.
WELL_TIE = [(ACTIV, 0, 0, 1, 5), (NWELL, -1, -1, 30, 6)]


def p_strip(far_edge_um):
    return [(ACTIV, 4, 0, 1 + far_edge_um, 5), (PSD, 3.8, -0.2, 1.2 + far_edge_um, 5.2)]


def lu_a_far():
    return draw(WELL_TIE + p_strip(25))


def lu_a_near():
    return draw(WELL_TIE + p_strip(15))


def lu_a_pair(mirrored):
    # Strips 10 and 18 um from a tie between them, in either order
    near, far = (-1, 1) if mirrored else (1, -1)
    shapes = [(ACTIV, -0.5, 0, 0.5, 5), (NWELL, -25, -1, 25, 6)]
    for side, reach in ((near, 10), (far, 18)):
        x0, x1 = sorted((side * 3.5, side * (0.5 + reach)))
        shapes += [(ACTIV, x0, 0, x1, 5), (PSD, x0 - 0.2, -0.2, x1 + 0.2, 5.2)]
    return draw(shapes)


def lu_a_other_well():
    # The tie stands in a well of its own 3 um away, which can't serve the strip
    return draw([(ACTIV, 0, 0, 1, 5), (NWELL, -1, -1, 2, 6),
                 (ACTIV, 5, 0, 8, 5), (PSD, 4.8, -0.2, 8.2, 5.2), (NWELL, 4, -1, 9, 6)])


def lu_a_bent_well():
    # An L of two NWell boxes, where a straight line may leave the well
    return draw(WELL_TIE + p_strip(15) + [(NWELL, -1, 5, 6, 30), (ACTIV, 2, 25, 5, 28),
                                          (PSD, 1.8, 24.8, 5.2, 28.2)])


# ---- antenna ----------------------------------------------------------------
# A 0.13 x 0.3 um gate whose poly runs onto the field, beside a substrate
# tie. The kit allows 200 times the gate's area of field poly (Ant.a).
def gate_with_poly(poly_um):
    return draw(TIE + [(ACTIV, 4, 0, 5, 0.3), (GATPOLY, 4.435, 0, 4.565, 0.3 + poly_um)])


def ant_long_poly():
    # 100 um of field poly, ratio 333
    return gate_with_poly(100)


def ant_short_poly():
    # 5 um of field poly, ratio 17
    return gate_with_poly(5)


# ---- wide-line space --------------------------------------------------------
def pair(gds, width, length, gap, neighbour_width, neighbour_start=0.0, neighbour_length=None):
    """A line and a neighbour above it, facing over neighbour_length"""
    if neighbour_length is None:
        neighbour_length = length
    bottom = gap + width
    return [(gds, 0, 0, length, width),
            (gds, neighbour_start, bottom, neighbour_start + neighbour_length, bottom + neighbour_width)]


def m1_wide_020():
    return draw(pair(METAL1, 0.5, 2, 0.20, 0.2))


def m1_wide_022():
    return draw(pair(METAL1, 0.5, 2, 0.22, 0.2))


def m1_narrow_020():
    return draw(pair(METAL1, 0.2, 2, 0.20, 0.2))


def m1_short_run():
    return draw(pair(METAL1, 0.5, 4, 0.20, 0.2, neighbour_start=1.6, neighbour_length=0.8))


def m1_both_wide_020():
    return draw(pair(METAL1, 0.5, 2, 0.20, 0.5))


def m3_wide_022():
    return draw(pair(METAL3, 0.5, 2, 0.22, 0.2))


def m3_wide_024():
    return draw(pair(METAL3, 0.5, 2, 0.24, 0.2))


def m1_strap_040():
    return draw(pair(METAL1, 12, 12, 0.4, 1.0))


def m1_strap_060():
    return draw(pair(METAL1, 12, 12, 0.6, 1.0))


def m2_strap_040():
    return draw(pair(METAL2, 12, 12, 0.4, 1.0))


def m2_strap_060():
    return draw(pair(METAL2, 12, 12, 0.6, 1.0))


def tm2_wide_4():
    return draw(pair(TOPMETAL2, 6, 60, 4, 3))


def tm2_wide_5():
    return draw(pair(TOPMETAL2, 6, 60, 5, 3))


def tm2_inductor_4():
    # TM2.bR is not checked on lines inside IND
    return draw(pair(TOPMETAL2, 6, 60, 4, 3) + [(IND, -1, -1, 61, 7)])


CASES = {
    "lu_far":           lu_far,
    "lu_near":          lu_near,
    "lu_nwell":         lu_nwell,
    "lu_untied":        lu_untied,
    "lu_a_far":         lu_a_far,
    "lu_a_near":        lu_a_near,
    "lu_a_pair":        lambda: lu_a_pair(False),
    "lu_a_pair_mirror": lambda: lu_a_pair(True),
    "lu_a_other_well":  lu_a_other_well,
    "lu_a_bent_well":   lu_a_bent_well,
    "ant_long_poly":    ant_long_poly,
    "ant_short_poly":   ant_short_poly,
    "m1_wide_020":      m1_wide_020,
    "m1_wide_022":      m1_wide_022,
    "m1_narrow_020":    m1_narrow_020,
    "m1_short_run":     m1_short_run,
    "m1_both_wide_020": m1_both_wide_020,
    "m3_wide_022":      m3_wide_022,
    "m3_wide_024":      m3_wide_024,
    "m1_strap_040":     m1_strap_040,
    "m1_strap_060":     m1_strap_060,
    "m2_strap_040":     m2_strap_040,
    "m2_strap_060":     m2_strap_060,
    "tm2_wide_4":       tm2_wide_4,
    "tm2_wide_5":       tm2_wide_5,
    "tm2_inductor_4":   tm2_inductor_4,
}


def write_all(directory):
    os.makedirs(directory, exist_ok=True)
    for name, build in CASES.items():
        layout = build()
        layout.top_cell().name = name
        layout.write(os.path.join(directory, name + ".gds"))


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else "build/rule_cases")

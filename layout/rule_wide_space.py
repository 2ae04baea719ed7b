# ============================================================================
# rule_wide_space.py  space beside wide metal lines
# ============================================================================
# Usage: $PYTHON_EXE layout/rule_wide_space.py GDS [TOPCELL]
#
# Rules M1.e, M1.f (SG13G2 Layout Rules, section 5.16), Mn.e, Mn.f (5.17) and
# TM2.bR (5.25), with the values of the kit's DRC rule table. As in the kit's
# deck, a line is wide where it survives an opening by half the width limit,
# and the run is the projection of the facing edges onto each other.

from collections import namedtuple

import gds_input
from gds_input import db

Rule = namedtuple("Rule", "name layer gds space_um width_um run_um exclude")

# ---- kit layers -------------------------------------------------------------
IND = (27, 0)

# ---- rules ------------------------------------------------------------------
# Space, width and run limits are exclusive: a line exactly 0.3 um wide, a run
# of exactly 1 um or a space of exactly 0.22 um passes.
RULES = [
    #    name      layer        gds        space  wider  run over  wide lines not under
    Rule("M1.e",   "Metal1",    (8, 0),    0.22,  0.30,   1.0,     None),
    Rule("M1.f",   "Metal1",    (8, 0),    0.60, 10.00,  10.0,     None),
    Rule("M2.e",   "Metal2",    (10, 0),   0.24,  0.39,   1.0,     None),
    Rule("M2.f",   "Metal2",    (10, 0),   0.60, 10.00,  10.0,     None),
    Rule("M3.e",   "Metal3",    (30, 0),   0.24,  0.39,   1.0,     None),
    Rule("M3.f",   "Metal3",    (30, 0),   0.60, 10.00,  10.0,     None),
    Rule("M4.e",   "Metal4",    (50, 0),   0.24,  0.39,   1.0,     None),
    Rule("M4.f",   "Metal4",    (50, 0),   0.60, 10.00,  10.0,     None),
    Rule("M5.e",   "Metal5",    (67, 0),   0.24,  0.39,   1.0,     None),
    Rule("M5.f",   "Metal5",    (67, 0),   0.60, 10.00,  10.0,     None),
    Rule("TM2.bR", "TopMetal2", (134, 0),  5.00,  5.00,  50.0,     IND),
]

USAGE = "usage: rule_wide_space.py GDS [TOPCELL]"


def wide_lines(layout, metal, rule, cell):
    source = metal
    if rule.exclude:
        source = metal - gds_input.region(layout, cell, rule.exclude)
    half = gds_input.to_dbu(layout, rule.width_um / 2.0)
    return source.sized(-half).sized(half) & metal


def space_pairs(layout, metal, wide, rule):
    # Unshielded, because every wide edge lies on a metal edge, and with
    # shielding those coincident edges hide two wide lines from each other.
    return metal.separation_check(
        wide,
        gds_input.to_dbu(layout, rule.space_um),
        False,
        db.Region.Projection,
        None,
        gds_input.to_dbu(layout, rule.run_um) + 1,
        None,
        False,
    )


def markers(pairs):
    # Both lines wide gives the same gap twice, once from each side
    shapes = db.Region()
    for pair in pairs.each():
        shapes.insert(pair.polygon(0))
    found = []
    for marker in shapes.merged().each():
        box = marker.bbox()
        inside = [pair for pair in pairs.each() if box.contains(pair.bbox().center())]
        space = min(pair.distance() for pair in inside)
        run = max(min(pair.first.length(), pair.second.length()) for pair in inside)
        found.append((box, space, run))
    found.sort(key=lambda item: (item[0].left, item[0].bottom))
    return found


def check(layout, cell):
    metals = {}
    counts = {}
    findings = []

    # ---- rules, one layer at a time -----------------------------------------
    for rule in RULES:
        if rule.layer not in metals:
            metals[rule.layer] = gds_input.region(layout, cell, rule.gds)
        metal = metals[rule.layer]

        wide = wide_lines(layout, metal, rule, cell)
        found = markers(space_pairs(layout, metal, wide, rule))
        counts[rule.name] = len(found)
        for box, space, run in found:
            findings.append(
                f"violation  {rule.name}  {rule.layer} {rule.gds[0]}/{rule.gds[1]}  "
                f"space {space * layout.dbu:.3f} um < {rule.space_um:g}  "
                f"run {run * layout.dbu:.3f} um  {gds_input.box_text(layout, box)}")

    # ---- report -------------------------------------------------------------
    for layer, metal in metals.items():
        print(f"wide_space.{layer.lower()}.shapes = {metal.count()}")
    for rule in RULES:
        print(f"wide_space.{rule.name} = {counts[rule.name]}")
    print(f"wide_space.violations = {len(findings)}")
    for line in findings:
        print(line)

    return len(findings)


if __name__ == "__main__":
    gds_input.run(check, USAGE)

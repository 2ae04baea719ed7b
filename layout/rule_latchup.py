# ============================================================================
# rule_latchup.py  LU.a and LU.b tie distances of active
# ============================================================================
# Usage: $PYTHON_EXE layout/rule_latchup.py GDS [TOPCELL]
#
# Layers and derivations follow the kit's KLayout DRC deck (its common
# derivations nactiv, pactiv, pwell, ptap and nact_fet) and the layer table
# of SG13G2 Layout Rules, section 2. LU.a and LU.b are section 7.2.2 of that
# document:
#   LU.a  max. space from any portion of P+Activ inside NWell to an nSD-NWell tie
#   LU.b  max. space from any portion of N+Activ inside PWell to a pSD-PWell tie

import math

import gds_input
from gds_input import db

# ---- kit layers -------------------------------------------------------------
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# ---- limits -----------------------------------------------------------------
LU_A_UM       = 20.0
LU_B_UM       = 20.0
DISK_VERTICES = 256

USAGE = "usage: rule_latchup.py GDS [TOPCELL]"


def disk(radius):
    # Inscribed polygon, so the check errs on the strict side (under 2 nm at 20 um).
    points = set()
    for k in range(DISK_VERTICES):
        angle = 2.0 * math.pi * k / DISK_VERTICES
        points.add((round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return convex_hull(sorted(points))


def convex_hull(points):
    # Rounding to the grid can dent a small disk, and the sum below needs it convex
    def cross(o, a, b):
        return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])

    if len(points) < 3:
        return points
    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and cross(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and cross(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return lower[:-1] + upper[:-1]


def counterclockwise(points):
    area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))
    return points if area >= 0 else points[::-1]


def convex_sum(piece, kernel):
    # Merge of the two edge sequences by angle, both convex and counterclockwise
    def from_lowest(points):
        start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
        return points[start:] + points[:start]

    a, b = from_lowest(piece), from_lowest(kernel)
    i = j = 0
    result = []
    while i < len(a) or j < len(b):
        pa, pb = a[i % len(a)], b[j % len(b)]
        result.append(db.Point(pa[0] + pb[0], pa[1] + pb[1]))
        na, nb = a[(i + 1) % len(a)], b[(j + 1) % len(b)]
        cross = (na[0] - pa[0]) * (nb[1] - pb[1]) - (na[1] - pa[1]) * (nb[0] - pb[0])
        if j >= len(b) or (i < len(a) and cross > 0):
            i += 1
        elif i >= len(a) or cross < 0:
            j += 1
        else:
            i += 1
            j += 1
    return db.Polygon(result)


class Ties:
    """Substrate ties, grown by a disk of any radius"""

    def __init__(self, ties):
        # Region.minkowski_sum is slow on guard rings, so the ties are cut
        # into convex pieces and each is summed with the disk directly.
        self.pieces = []
        for polygon in ties.decompose_convex_to_region().each():
            points = [(point.x, point.y) for point in polygon.each_point_hull()]
            self.pieces.append(counterclockwise(points))

    def grown(self, radius):
        kernel = disk(radius)
        return db.Region([convex_sum(piece, kernel) for piece in self.pieces])


class WellTies:
    """NWell ties, grown inside the well that holds them"""

    def __init__(self, ties, wells):
        # The kit grows each tie inside its NWell. A straight line within a
        # convex well is that path, so a bent well stops the check.
        self.parts = []
        for well in wells.each():
            if well.holes() or not well.is_convex():
                raise RuntimeError(f"NWell {well.bbox()} is not convex, so LU.a can't be judged on it")
            inside = ties & db.Region(well)
            if not inside.is_empty():
                self.parts.append((Ties(inside), db.Region(well)))

    def grown(self, radius):
        result = db.Region()
        for ties, well in self.parts:
            result += ties.grown(radius) & well
        return result.merged()


def worst_distance(active, ties, high):
    # Binary search on the tie growth, to one database unit
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if (active - ties.grown(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def tie_distance(layout, rule, active, ties, grower, limit_um, kind, active_name):
    """Print one rule's figures and violations, return the violation count"""
    name = rule.lower().replace(".", "_")
    limit = gds_input.to_dbu(layout, limit_um)
    # Every part of a shape is held to the limit, so a long strip with a
    # tie at one end only is caught.
    far = active.dup() if ties.is_empty() else active - grower.grown(limit)
    failing = active.interacting(far)

    findings = []
    for polygon in failing.each():
        part = (far & db.Region(polygon)).bbox()
        findings.append((part.left, part.bottom, gds_input.box_text(layout, part)))
    findings.sort()

    worst = None
    if not active.is_empty() and not ties.is_empty():
        high = limit
        if findings:
            extent = active.bbox() + ties.bbox()
            high = int(math.ceil(math.hypot(extent.width(), extent.height()))) + 1
        if (active - grower.grown(high)).is_empty():
            worst = worst_distance(active, grower, high) * layout.dbu

    print(f"{name}.{active_name} = {active.count()}")
    print(f"{name}.ties = {ties.count()}")
    if worst is not None:
        print(f"{name}.worst_distance_um = {worst:.3f}")
    print(f"{name}.limit_um = {limit_um:g}")
    print(f"{name}.violations = {len(findings)}")
    for _, _, where in findings:
        print(f"violation  {rule}  {kind}  beyond {limit_um:g} um of a tie  {where}")
    return len(findings)


def check(layout, cell):
    # ---- derived layers -----------------------------------------------------
    activ       = gds_input.region(layout, cell, ACTIV)
    psd         = gds_input.region(layout, cell, PSD)
    nsd_block   = gds_input.region(layout, cell, NSD_BLOCK)
    nwell       = gds_input.region(layout, cell, NWELL)
    well_or_blk = nwell + gds_input.region(layout, cell, PWELL_BLOCK)

    n_plus = activ - psd - nsd_block
    p_plus = activ & psd

    # ---- LU.a ---------------------------------------------------------------
    p_active   = (p_plus & nwell).merged()
    well_ties  = (n_plus & nwell).merged()
    violations = tie_distance(layout, "LU.a", p_active, well_ties, WellTies(well_ties, nwell),
                              LU_A_UM, "Activ 1/0 P+ in NWell", "p_active")

    # ---- LU.b ---------------------------------------------------------------
    n_active = (n_plus - well_or_blk).merged()
    ties     = (p_plus - well_or_blk).merged()
    violations += tie_distance(layout, "LU.b", n_active, ties, Ties(ties),
                               LU_B_UM, "Activ 1/0 N+ in PWell", "n_active")

    if ties.is_empty() and not n_active.is_empty():
        print(f"note: cell {cell.name} holds N+ active in PWell and no substrate tie")
    if well_ties.is_empty() and not p_active.is_empty():
        print(f"note: cell {cell.name} holds P+ active in NWell and no NWell tie")
    return violations


if __name__ == "__main__":
    gds_input.run(check, USAGE)

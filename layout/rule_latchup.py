# ============================================================================
# rule_latchup.py  LU.b substrate tie distance of N+ active
# ============================================================================
# Usage: $PYTHON_EXE layout/rule_latchup.py GDS [TOPCELL]
#
# Layers and derivations follow the kit's KLayout DRC deck (its common
# derivations nactiv, pactiv, pwell, ptap and nact_fet) and the layer table
# of SG13G2 Layout Rules, section 2. LU.b is section 7.2.2 of that document:
# max. space from any portion of N+Activ inside PWell to a pSD-PWell tie.

import math

import gds_input
from gds_input import db

# ---- kit layers -------------------------------------------------------------
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# ---- LU.b -------------------------------------------------------------------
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


def worst_distance(n_active, ties, high):
    # Binary search on the tie growth, to one database unit
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if (n_active - ties.grown(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(layout, cell):
    # ---- derived layers -----------------------------------------------------
    activ       = gds_input.region(layout, cell, ACTIV)
    psd         = gds_input.region(layout, cell, PSD)
    nsd_block   = gds_input.region(layout, cell, NSD_BLOCK)
    well_or_blk = gds_input.region(layout, cell, NWELL) + gds_input.region(layout, cell, PWELL_BLOCK)

    n_active = ((activ - psd - nsd_block) - well_or_blk).merged()
    ties     = ((activ & psd) - well_or_blk).merged()

    # ---- LU.b ---------------------------------------------------------------
    # Every part of an N+ shape is held to the limit, so a long N+ strip
    # with a tie at one end only is caught.
    limit = gds_input.to_dbu(layout, LU_B_UM)
    grower = Ties(ties)
    if ties.is_empty():
        far = n_active.dup()
    else:
        far = n_active - grower.grown(limit)
    failing = n_active.interacting(far)

    findings = []
    for polygon in failing.each():
        part = (far & db.Region(polygon)).bbox()
        findings.append((part.left, part.bottom, gds_input.box_text(layout, part)))
    findings.sort()

    worst = None
    if not n_active.is_empty() and not ties.is_empty():
        high = limit
        if not far.is_empty():
            extent = n_active.bbox() + ties.bbox()
            high = int(math.ceil(math.hypot(extent.width(), extent.height()))) + 1
        worst = worst_distance(n_active, grower, high) * layout.dbu

    # ---- report -------------------------------------------------------------
    print(f"lu_b.n_active = {n_active.count()}")
    print(f"lu_b.ties = {ties.count()}")
    if worst is not None:
        print(f"lu_b.worst_distance_um = {worst:.3f}")
    print(f"lu_b.limit_um = {LU_B_UM:g}")
    print(f"lu_b.violations = {len(findings)}")
    for _, _, where in findings:
        print(f"violation  LU.b  Activ 1/0 N+ in PWell  beyond {LU_B_UM:g} um of a tie  {where}")
    if ties.is_empty() and not n_active.is_empty():
        print(f"note: cell {cell.name} holds N+ active in PWell and no substrate tie")

    return len(findings)


if __name__ == "__main__":
    gds_input.run(check, USAGE)

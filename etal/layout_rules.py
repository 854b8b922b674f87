#-------------------------------------------------------------------------------
# layout_rules.py   latch-up tie distance and wide-line spacing on a GDS
#-------------------------------------------------------------------------------
"""Two of the kit's layout rules, measured by the project on a drawn block's GDS.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.
    N+ area   = Activ (1/0) not under pSD (14/0), outside NWell (31/0)
    tie       = Activ under pSD, outside NWell
    The figure is the largest distance from any part of an N+ area to the nearest tie,
    found by growing the ties (round, to 0.05 um) until they cover every N+ area.

Wide-line spacing (rules M1.e, M1.f, Mn.e, Mn.f, TM2.bR of the SG13G2 layout rules):
    a part of a line wider than W, beside another line (or another part of the same line)
    over a parallel run longer than R, keeps at least the space S.
        Metal1 (8/0)             W 0.3   R 1.0   S 0.22
        Metal2..Metal5           W 0.39  R 1.0   S 0.24
        Metal1..Metal5           W 10.0  R 10.0  S 0.60
        TopMetal2 (134/0)        W 5.0   R 50.0  S 5.00
    The wide part of a layer is its opening by W/2 (what remains after shrinking by W/2 and
    growing back). Every pair of facing edges closer than S is found on the merged layer;
    a pair is a violation when the part of one edge that lies on the wide part's outline
    faces the other edge over more than R.

    python3 -m etal.layout_rules GDS [--top CELL]
Prints the figures; exits 1 on a violation, 2 when the GDS cannot be read or holds nothing
to check.
"""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

LU_B_UM = 20.0

# (rule, layer name, gds layer, width above, run above, space at least), all in um
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.00),
]


class GdsError(Exception):
    """The GDS is missing, unreadable or has no single top cell."""


def read_gds(path, top=None):
    """Read a GDS file; return (layout, top cell). Raises GdsError."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # klayout raises RuntimeError for missing and garbled files
        raise GdsError(f"cannot read {path}: {exc}") from exc
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise GdsError(f"{path}: no cell named {top}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise GdsError(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    """Every shape of (layer, datatype) under cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b(layout, cell, limit_um=LU_B_UM, step_um=0.05):
    """LU.b figures: (N+ areas, ties, largest distance in um or None, area beyond limit um2).

    The largest distance d is the least growth of the ties that covers every N+ area, found
    by bisection to step_um; None when there is no N+ area, inf when there is N+ but no tie.
    """
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    n_nplus = nplus.count()
    n_ties = ties.count()
    if nplus.is_empty():
        return n_nplus, n_ties, None, 0.0
    if ties.is_empty():
        return n_nplus, n_ties, float("inf"), nplus.area() * dbu * dbu

    def uncovered(grow_um):
        return nplus - grow(ties, grow_um, dbu)

    beyond = uncovered(limit_um).area() * dbu * dbu
    lo, hi = 0.0, limit_um
    while not uncovered(hi).is_empty():
        lo, hi = hi, 2.0 * hi
    while hi - lo > step_um:
        mid = 0.5 * (lo + hi)
        if uncovered(mid).is_empty():
            hi = mid
        else:
            lo = mid
    return n_nplus, n_ties, hi, beyond


def grow(region, dist_um, dbu, sides=64):
    """Points within dist_um of region: its Minkowski sum with a polygon inscribed in a circle.

    The polygon's vertices lie on the circle, so what it covers is never farther than dist_um
    (and at least cos(pi / sides) of it, 0.1 % short for 64 sides): a distance found with it
    is never under the true one.
    """
    radius = dist_um / dbu
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / sides))),
                       int(round(radius * math.sin(2 * math.pi * k / sides))))
              for k in range(sides)]
    circle = db.Polygon(points)
    grown = db.Region()
    for poly in region.each():
        grown.insert(poly.minkowski_sum(circle, False))
    return grown.merged()


def wide_parts(region, width_um, dbu):
    """Parts of a merged region wider than width_um: its opening by width_um / 2."""
    half = int(round(width_um / 2.0 / dbu))
    return region.sized(-half, 2).sized(half, 2) & region


def _overlap(a, b):
    """Length of the projection of edge b onto edge a that falls within a (dbu)."""
    d = a.d()
    length2 = d.x * d.x + d.y * d.y
    if length2 == 0:
        return 0.0
    length = length2 ** 0.5

    def along(p):
        return ((p.x - a.p1.x) * d.x + (p.y - a.p1.y) * d.y) / length

    t1, t2 = sorted((along(b.p1), along(b.p2)))
    return max(0.0, min(t2, length) - max(t1, 0.0))


def wide_space_violations(region, width_um, run_um, space_um, dbu):
    """Edge pairs closer than space_um where a wide part faces the other edge over run_um.

    region is merged; returns a list of (distance um, run um, box) for each violation.
    """
    wide = wide_parts(region, width_um, dbu)
    if wide.is_empty():
        return []
    outline = wide.edges()
    pairs = region.space_check(int(round(space_um / dbu)))
    found = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        run = 0.0
        for mine, other in ((first, second), (second, first)):
            on_wide = db.Edges([mine]) & outline
            for piece in on_wide.each():
                run = max(run, _overlap(piece, other), _overlap(other, piece))
        if run * dbu > run_um:
            found.append((pair.distance() * dbu, run * dbu, pair.bbox().to_dtype(dbu)))
    return found


def check(path, top=None):
    """Measure both rules on a GDS; return (figures as (name, value) list, violations)."""
    layout, cell = read_gds(path, top)
    dbu = layout.dbu
    if cell.bbox().empty():
        raise GdsError(f"{path}: top cell {cell.name} is empty")
    figures = []
    violations = []

    n_nplus, n_ties, dist, beyond = lu_b(layout, cell)
    figures.append(("lu_b_nplus_areas", n_nplus))
    figures.append(("lu_b_ties", n_ties))
    figures.append(("lu_b_max_distance_um", "none" if dist is None else round(dist, 2)))
    figures.append(("lu_b_area_beyond_um2", round(beyond, 3)))
    if dist is not None and (dist > LU_B_UM or beyond > 0.0):
        violations.append(f"LU.b: N+ up to {dist:.2f} um from a substrate tie "
                          f"({beyond:.3f} um2 beyond {LU_B_UM:g} um)")

    for rule, name, layer, width, run, space in WIDE_RULES:
        region = flat_region(layout, cell, layer)
        found = wide_space_violations(region, width, run, space, dbu) if not region.is_empty() else []
        key = rule.lower().replace(".", "_")
        figures.append((f"{key}_violations", len(found)))
        if found:
            worst = min(found, key=lambda f: f[0])
            figures.append((f"{key}_min_space_um", round(worst[0], 3)))
            violations.append(f"{rule}: {len(found)} places where {name} wider than {width:g} um "
                              f"runs over {run:g} um at under {space:g} um, the least "
                              f"{worst[0]:.3f} um at {worst[2]}")
    return figures, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    args = parser.parse_args(argv)
    try:
        figures, violations = check(args.gds, args.top)
    except GdsError as exc:
        print(f"layout_rules: {exc}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}")
    for text in violations:
        print(f"violation: {text}")
    print("layout_rules: " + ("FAIL" if violations else "pass"))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

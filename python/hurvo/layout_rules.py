# ----------------------------------------------------------------------------
# layout_rules.py: two SG13G2 layout rules measured with KLayout's Python module
# ----------------------------------------------------------------------------
"""Measured on Hurvo's own GDS.

Rules as the kit's layout rules word them (sections 7.2, 5.16, 5.17 and 5.25):
  LU.b   Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie: 20 um.
  M1.e   Min. space of Metal1 lines if at least one line is wider than 0.3 um and the parallel
         run is more than 1.0 um: 0.22 um.
  M1.f   the same with width and parallel run more than 10 um: 0.6 um.
  Mn.e   Metal2 to Metal5: wider than 0.39 um, parallel run more than 1.0 um: 0.24 um.
  Mn.f   Metal2 to Metal5: width and parallel run more than 10 um: 0.6 um.
  TM2.bR TopMetal2 wider than 5 um, parallel run more than 50 um: 5 um (not within IND regions).

Layers (GDS layer/datatype, the kit's layer table): Activ 1/0, nSD:block 7/21, pSD 14/0,
NWell 31/0, PWell:block 46/21, IND 27/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0,
Metal5 67/0, TopMetal2 134/0. As in the kit: N+Activ is Activ not covered by pSD (nor nSD:block);
PWell is everywhere outside NWell and PWell:block; a tie is Activ under pSD in PWell.

Each function returns a list of Violation: the rule, the layer, a place (x, y) in um and the
measured value in um (for LU.b the distance from the nearest tie of the farthest point found in
the uncovered part of the N+ area; for the spacing rules the space found).
"""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "Activ": (1, 0), "nSD:block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell:block": (46, 21), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LU_B_UM = 20.0
# (rule, layer, width above which a line is wide, parallel run above which it counts, space)
WIDE_SPACE_RULES = (
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
) + tuple(
    rule for n in (2, 3, 4, 5) for rule in (
        (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60),
    )
) + (
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)

# The reach of a tie is its Minkowski sum with a circumscribed 256-gon: the polygon reaches at
# most R / cos(pi / 256) = R + 1.5 nm, under the 5 nm grid, so no point closer than R is flagged.
CIRCLE_POINTS = 256


class LayoutError(Exception):
    """The GDS, its top cell or a layer that a rule needs is missing or unreadable."""


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x_um: float
    y_um: float
    value_um: float     # measured: distance from a tie (LU.b) or space (the others)
    limit_um: float     # the rule's value

    def line(self):
        what = "from the nearest tie, max" if self.rule == "LU.b" else "space, min"
        return (f"{self.rule} {self.layer} at ({self.x_um:.3f}, {self.y_um:.3f}) um: "
                f"{self.value_um:.3f} um {what} {self.limit_um:g} um")


def load(path, topcell=None):
    """Read a GDS (or OASIS) file; returns (layout, top cell). Raises LayoutError."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise LayoutError(f"{path}: not readable as a layout ({exc})") from None
    if topcell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells; name one")
        return layout, tops[0]
    cell = layout.cell(topcell)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {topcell}")
    return layout, cell


def has_layer(layout, cell, name):
    """True if the layer is in the layout and holds a shape under the cell."""
    idx = layout.find_layer(*LAYERS[name])
    return idx is not None and not kdb.Region(cell.begin_shapes_rec(idx)).is_empty()


def region(layout, cell, name):
    """Merged shapes of a layer under the cell, flattened (empty if the layer is absent)."""
    idx = layout.find_layer(*LAYERS[name])
    if idx is None:
        return kdb.Region()
    reg = kdb.Region(cell.begin_shapes_rec(idx))
    reg.merge()
    return reg


def _need(layout, cell, names, rule):
    missing = [n for n in names if not has_layer(layout, cell, n)]
    if missing:
        raise LayoutError(f"{rule} needs layer(s) {', '.join(missing)}, not found in {cell.name}")


def _circle(radius_dbu):
    r = radius_dbu / math.cos(math.pi / CIRCLE_POINTS)
    pts = [kdb.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                     round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
           for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(pts)


def _seg_dist(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    n = dx * dx + dy * dy
    t = 0.0 if n == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / n))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def _dist_to(polys, px, py):
    """Euclidean distance (dbu) from a point to the nearest of the polygons (0 inside one)."""
    best = math.inf
    pt = kdb.Point(round(px), round(py))
    for poly in polys:
        if poly.inside(pt):
            return 0.0
        for e in poly.each_edge():
            best = min(best, _seg_dist(px, py, e.p1.x, e.p1.y, e.p2.x, e.p2.y))
    return best


def lu_b_violations(layout, cell, limit_um=LU_B_UM):
    """LU.b: parts of N+Activ in PWell farther than limit_um from every pSD-PWell tie."""
    _need(layout, cell, ("Activ", "pSD"), "LU.b")
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    pwell_out = region(layout, cell, "NWell") + region(layout, cell, "PWell:block")
    nact = (activ - psd - region(layout, cell, "nSD:block")) - pwell_out
    ties = (activ & psd) - pwell_out
    limit = limit_um / dbu
    if ties.is_empty():
        bare = nact
    else:
        bare = nact - ties.minkowski_sum(_circle(limit))
    tie_polys = [p for p in ties.each_merged()]
    out = []
    for piece in bare.each_merged():
        # the farthest of the piece's corners and its box centre (the latter finds a strip
        # between two ties whose corners all lie on the two reach boundaries)
        box = piece.bbox()
        cands = [(p.x, p.y) for p in piece.each_point_hull()] + [(box.center().x, box.center().y)]
        far = max(cands, key=lambda c: _dist_to(tie_polys, *c))
        d = _dist_to(tie_polys, *far)
        if d * dbu <= limit_um + dbu:  # a sliver of the reach's polygon edge, not a miss
            continue
        out.append(Violation("LU.b", "Activ(N+)", far[0] * dbu, far[1] * dbu,
                             d * dbu, limit_um))
    return out


def wide_space_violations(layout, cell, rules=WIDE_SPACE_RULES):
    """Spaces under a rule's value between a wide part of a line (wider than the rule's width)
    and any shape of the same layer, the same line's notches included, where the two run in
    parallel over more than the rule's run. Needs Metal1; a metal layer not drawn has nothing."""
    _need(layout, cell, ("Metal1",), "the wide-line spacing rules")
    dbu = layout.dbu
    out = []
    cache = {}
    for rule, layer, width_um, run_um, space_um in rules:
        if layer not in cache:
            cache[layer] = region(layout, cell, layer)
        metal = cache[layer]
        if metal.is_empty():
            continue
        half = round(width_um / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal     # parts wider than width_um
        if layer == "TopMetal2":
            wide -= region(layout, cell, "IND")
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space_um / dbu), False, kdb.Metrics.Euclidian, None,
            round(run_um / dbu) + 1, None)
        for ep in pairs.each():
            c = ep.bbox().center()
            out.append(Violation(rule, layer, c.x * dbu, c.y * dbu, ep.distance() * dbu, space_um))
    return out

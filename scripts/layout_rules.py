#!/usr/bin/env python3
"""Substrate tie reach (LU.b) and wide-metal spacing checks on one cell of a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

# Rules and layers are taken from the IHP SG13G2 Open Source Layout Rules,
# Rev. 0.4: chapter 2 (Layer Table), section 4.2 (Special Layer Configuration),
# sections 5.16 (Metal1), 5.17 (Metal(n=2-5)) and 5.25 (TopMetal2), and
# section 7.2.2 (Additional Rules for Substrate and NWell Ties).

# FEOL layers, chapter 2
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

# LU.b, section 7.2.2
LU_B_REACH_UM = 20.0

# The worst distance is found to within 1 nm
WORST_TOLERANCE_UM = 0.001

# The tie reach is a 256-gon drawn around the 20 um circle, so it overshoots
# by less than 3 nm, which is below the 5 nm layout grid (section 3.1).
DISK_VERTICES = 256

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class WideRule:
    name: str
    width_um: float
    run_um: float
    space_um: float
    skip_inductors: bool = False


METAL1_RULES = (
    WideRule("M1.e", 0.3, 1.0, 0.22),
    WideRule("M1.f", 10.0, 10.0, 0.6),
)
METALN_RULES = (
    WideRule("Mn.e", 0.39, 1.0, 0.24),
    WideRule("Mn.f", 10.0, 10.0, 0.6),
)
# TM2.bR note 1 exempts IND regions
TOPMETAL2_RULES = (
    WideRule("TM2.bR", 5.0, 50.0, 5.0, skip_inductors=True),
)

METAL_LAYERS = (
    ("Metal1", (8, 0), METAL1_RULES),
    ("Metal2", (10, 0), METALN_RULES),
    ("Metal3", (30, 0), METALN_RULES),
    ("Metal4", (50, 0), METALN_RULES),
    ("Metal5", (67, 0), METALN_RULES),
    ("TopMetal2", (134, 0), TOPMETAL2_RULES),
)


class CheckError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    x_um: float
    y_um: float
    text: str

    def __str__(self):
        return (f"violation {self.rule} {self.layer} at "
                f"({self.x_um:.3f}, {self.y_um:.3f}) um: {self.text}")


@dataclass
class Report:
    nplus_areas: int = 0
    lu_b_worst_um: float = 0.0
    lu_b: list = field(default_factory=list)
    metal_shapes: int = 0
    wide_metal: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.lu_b) or bool(self.wide_metal)

    def summary(self):
        lines = [f"lu_b_nplus_areas = {self.nplus_areas}",
                 f"lu_b_violations = {len(self.lu_b)}"]
        if self.nplus_areas:
            lines.append(f"lu_b_worst_um = {self.lu_b_worst_um:.3f}")
        lines += [f"wide_metal_shapes = {self.metal_shapes}",
                  f"wide_metal_violations = {len(self.wide_metal)}"]
        return lines


def load_cell(path, cell_name):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckError(f"cannot open {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CheckError(f"{path} has no cell {cell_name} (top cells: {tops})")
    return layout, cell


def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def disk(radius_dbu):
    # circumscribed polygon, vertices rounded away from the centre
    outer = radius_dbu / math.cos(math.pi / DISK_VERTICES) + 1
    points = []
    for k in range(DISK_VERTICES):
        angle = 2 * math.pi * k / DISK_VERTICES
        x = outer * math.cos(angle)
        y = outer * math.sin(angle)
        points.append(db.Point(int(math.copysign(math.ceil(abs(x)), x)),
                               int(math.copysign(math.ceil(abs(y)), y))))
    return db.Polygon(points)


def contours(polygon):
    yield list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        yield list(polygon.each_point_hole(hole))


def reach_region(ties, radius_dbu):
    """Everything within radius_dbu of a tie, as disks on convex tie corners and bands along tie edges."""
    # Built by hand because Region.minkowski_sum with a fine disk takes
    # seconds per tie polygon once the ties have a few hundred vertices.
    # Reflex corners need no disk, as the bands and the tie cover them.
    circle = disk(radius_dbu)
    half = radius_dbu + 1
    shapes = db.Region()
    shapes.insert(ties)
    for polygon in ties.each():
        for points in contours(polygon):
            # the solid lies right of every contour, so a right turn is a convex corner
            for k, point in enumerate(points):
                before = points[k - 1]
                after = points[(k + 1) % len(points)]
                turn = ((point.x - before.x) * (after.y - point.y)
                        - (point.y - before.y) * (after.x - point.x))
                if turn < 0:
                    shapes.insert(circle.moved(point.x, point.y))

                length = math.hypot(after.x - point.x, after.y - point.y)
                nx = -(after.y - point.y) / length * half
                ny = (after.x - point.x) / length * half
                shapes.insert(db.Polygon([
                    db.Point(round(point.x + nx), round(point.y + ny)),
                    db.Point(round(after.x + nx), round(after.y + ny)),
                    db.Point(round(after.x - nx), round(after.y - ny)),
                    db.Point(round(point.x - nx), round(point.y - ny))]))
    return shapes.merged()


def trapezoids(region):
    """Rows of (bottom, top, bottom left, bottom right, top left, top right) in dbu."""
    rows = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            corners = list(piece.each_point())
            bottom = min(p.y for p in corners)
            top = max(p.y for p in corners)
            bottom_x = sorted(p.x for p in corners if p.y == bottom)
            top_x = sorted(p.x for p in corners if p.y == top)
            rows.append((bottom, top, bottom_x[0], bottom_x[-1], top_x[0], top_x[-1]))
    return np.array(rows, dtype=float).reshape(-1, 6)


def corner_distances(pieces, edges):
    """Squared distance from each of the four corners of each piece to each segment."""
    bottom, top, bottom_left, bottom_right, top_left, top_right = pieces.T
    px = np.stack((bottom_left, bottom_right, top_right, top_left), axis=1)[:, :, None]
    py = np.stack((bottom, bottom, top, top), axis=1)[:, :, None]
    ax, ay, bx, by = (edges[:, k] for k in range(4))
    dx = bx - ax
    dy = by - ay
    length2 = np.maximum(dx * dx + dy * dy, 1e-12)
    t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
    gap_x = px - (ax + t * dx)
    gap_y = py - (ay + t * dy)
    return gap_x * gap_x + gap_y * gap_y


def split(pieces):
    bottom, top, bottom_left, bottom_right, top_left, top_right = pieces.T
    middle = (bottom + top) / 2
    middle_left = (bottom_left + top_left) / 2
    middle_right = (bottom_right + top_right) / 2
    bottom_centre = (bottom_left + bottom_right) / 2
    top_centre = (top_left + top_right) / 2
    centre = (middle_left + middle_right) / 2
    return np.concatenate((
        np.stack((bottom, middle, bottom_left, bottom_centre, middle_left, centre), axis=1),
        np.stack((bottom, middle, bottom_centre, bottom_right, centre, middle_right), axis=1),
        np.stack((middle, top, middle_left, centre, top_left, top_centre), axis=1),
        np.stack((middle, top, centre, middle_right, top_centre, top_right), axis=1)))


def search(pieces, edges, best, tolerance):
    chunk = max(1, 1_000_000 // (4 * len(edges)))
    while len(pieces):
        upper = np.empty(len(pieces))
        for start in range(0, len(pieces), chunk):
            distances = corner_distances(pieces[start:start + chunk], edges)
            best = max(best, math.sqrt(distances.min(axis=2).max()))
            upper[start:start + chunk] = np.sqrt(distances.max(axis=1).min(axis=1))
        pieces = pieces[upper > best + tolerance]
        if len(pieces):
            pieces = split(pieces)
    return best


def farthest(region, edges, tolerance):
    """Largest distance from any point of the region to the nearest segment, in dbu.

    Branch and bound over trapezoids. The distance to one segment is convex,
    so its largest value over a trapezoid sits on a corner, and the smallest
    of those corner maxima over all segments bounds the piece from above.
    Corners give the lower bound, and pieces that cannot beat it by more than
    the tolerance are dropped, so the result is low by at most the tolerance.
    """
    if region.is_empty():
        return 0.0
    if len(edges) == 0:
        return math.inf

    low_x = np.minimum(edges[:, 0], edges[:, 2])
    high_x = np.maximum(edges[:, 0], edges[:, 2])
    low_y = np.minimum(edges[:, 1], edges[:, 3])
    high_y = np.maximum(edges[:, 1], edges[:, 3])

    best = 0.0
    for polygon in region.each():
        box = polygon.bbox()
        frame = np.array([[box.bottom, box.top, box.left, box.right, box.left, box.right]], dtype=float)
        bound = math.sqrt(corner_distances(frame, edges).max(axis=1).min())
        if bound <= best + tolerance:
            continue

        # segments farther from the box than the bound can never be nearest
        gap_x = np.maximum(0.0, np.maximum(low_x - box.right, box.left - high_x))
        gap_y = np.maximum(0.0, np.maximum(low_y - box.top, box.bottom - high_y))
        near = edges[np.hypot(gap_x, gap_y) <= bound + 1]
        best = search(trapezoids(db.Region(polygon)), near, best, tolerance)
    return best


def check_lu_b(layout, cell, report):
    activ = layer_region(layout, cell, ACTIV)
    psd = layer_region(layout, cell, PSD)
    nsd = layer_region(layout, cell, NSD)
    nsd_block = layer_region(layout, cell, NSD_BLOCK)
    nwell = layer_region(layout, cell, NWELL)
    pwell_drawn = layer_region(layout, cell, PWELL)
    pwell_block = layer_region(layout, cell, PWELL_BLOCK)

    # derived layers, section 4.2
    extent = db.Box()
    for region in (activ, psd, nsd, nsd_block, nwell, pwell_drawn, pwell_block):
        extent += region.bbox()
    if extent.empty():
        return
    margin = to_dbu(layout, 1.0)
    everything = db.Region(extent.enlarged(margin, margin))
    pwell = ((everything - nwell - pwell_block) + pwell_drawn).merged()
    nsd_derived = ((everything - psd - nsd_block) + nsd).merged()
    # substrate ties are the P+Activ parts in PWell
    ties = activ & psd & pwell
    nplus = (activ & nsd_derived & pwell) - ties

    report.nplus_areas = nplus.count()
    if nplus.is_empty():
        return

    # The verdict comes from the reach polygon and the reported distances
    # from the branch and bound, so the two can disagree by the few nm the
    # polygon overshoots the circle.
    outside = nplus - reach_region(ties, to_dbu(layout, LU_B_REACH_UM))
    edges = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges().each()],
                     dtype=float).reshape(-1, 4)
    dbu = layout.dbu

    tolerance = to_dbu(layout, WORST_TOLERANCE_UM)

    report.lu_b_worst_um = farthest(nplus, edges, tolerance) * dbu
    for part in outside.each():
        part_worst = farthest(db.Region(part), edges, tolerance)
        box = part.bbox()
        centre = box.center()
        if math.isinf(part_worst):
            reach_text = "no substrate tie in the cell"
        else:
            reach_text = (f"{part_worst * dbu:.3f} um from the nearest substrate tie "
                          f"(limit {LU_B_REACH_UM:.3f} um)")
        report.lu_b.append(Violation(
            "LU.b", f"N+Activ({ACTIV[0]}/{ACTIV[1]})", centre.x * dbu, centre.y * dbu,
            f"{reach_text}, out of reach ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            f"-({box.right * dbu:.3f}, {box.top * dbu:.3f})"))


def check_wide_metal(layout, cell, report):
    inductors = layer_region(layout, cell, IND)
    dbu = layout.dbu

    for name, spec, rules in METAL_LAYERS:
        metal = layer_region(layout, cell, spec)
        if metal.is_empty():
            continue
        report.metal_shapes += metal.count()
        label = f"{name}({spec[0]}/{spec[1]})"

        for rule in rules:
            # opening by half the width keeps only line parts wider than it
            half = to_dbu(layout, rule.width_um / 2)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue

            # Shielding is off because the wide part lies on top of its own
            # line, which would otherwise hide every pair.
            pairs = metal.separation_check(
                wide, to_dbu(layout, rule.space_um), False, db.Metrics.Projection,
                None, to_dbu(layout, rule.run_um) + 1, None, False)

            seen = set()
            for pair in pairs.each():
                # both directions of a pair come back, once from each side
                key = frozenset(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                                for edge in (pair.first, pair.second))
                if key in seen:
                    continue
                seen.add(key)
                box = pair.bbox()
                if rule.skip_inductors and not db.Region(box).inside(inductors).is_empty():
                    continue
                run = min(pair.first.length(), pair.second.length())
                centre = box.center()
                report.wide_metal.append(Violation(
                    rule.name, label, centre.x * dbu, centre.y * dbu,
                    f"space {pair.distance() * dbu:.3f} um < {rule.space_um:.3f} um beside a line "
                    f"wider than {rule.width_um:.3f} um, run {run * dbu:.3f} um"))


def check(path, cell_name="core"):
    layout, cell = load_cell(path, cell_name)
    report = Report()
    check_lu_b(layout, cell, report)
    check_wide_metal(layout, cell, report)
    if report.nplus_areas == 0 and report.metal_shapes == 0:
        raise CheckError(f"cell {cell_name} in {path} has no N+ active in PWell "
                         "and no metal, so there is nothing to check")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing checks on a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="core")
    args = parser.parse_args(argv)

    try:
        report = check(args.gds, args.cell)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for violation in report.lu_b + report.wide_metal:
        print(violation)
    for line in report.summary():
        print(line)
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Worst margins of the latch-up tie distance (LU.b) and the wide-line spacing on an SG13G2 GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# GDS layers of the kit
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0
SAMPLE_STEP_UM = 0.05


@dataclass(frozen=True)
class WideRule:
    layer: str
    gds: tuple
    wider_than_um: float
    run_above_um: float
    space_um: float


WIDE_RULES = [
    WideRule("Metal1", (8, 0), 0.3, 1.0, 0.22),
    WideRule("Metal1", (8, 0), 10.0, 10.0, 0.6),
    *[WideRule(f"Metal{n}", gds, 0.39, 1.0, 0.24)
      for n, gds in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    *[WideRule(f"Metal{n}", gds, 10.0, 10.0, 0.6)
      for n, gds in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    WideRule("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# spaces are searched up to this far past the rule, so a real neighbour always gives a figure
SEARCH_PAST_RULE_UM = 5.0


class RuleError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# Latch-up ties

def tie_regions(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    chip = db.Region(top.bbox())
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    n_active = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    return n_active.merged(), ties.merged()


def sample_points(polygon, step_dbu):
    """Vertices, boundary points and interior grid points of one polygon, step_dbu apart."""
    points = list(polygon.each_point_hull())
    hull = points + points[:1]
    for start, end in zip(hull, hull[1:]):
        length = start.distance(end)
        count = max(1, int(math.ceil(length / step_dbu)))
        for k in range(1, count):
            points.append(db.Point(round(start.x + (end.x - start.x) * k / count),
                                   round(start.y + (end.y - start.y) * k / count)))
    box = polygon.bbox()
    for x in range(box.left, box.right + 1, step_dbu):
        for y in range(box.bottom, box.top + 1, step_dbu):
            point = db.Point(x, y)
            if polygon.inside(point):
                points.append(point)
    return points


def edge_array(region):
    """Every edge of a region as rows of x1, y1, x2, y2."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def distances_to_edges(points, edges):
    """Distance of each point to the nearest of the edges (all in database units)."""
    start, end = edges[:, :2], edges[:, 2:]
    span = end - start
    length2 = np.maximum((span ** 2).sum(axis=1), 1e-12)
    offset = points[:, None, :] - start[None, :, :]
    t = np.clip((offset * span[None, :, :]).sum(axis=2) / length2, 0.0, 1.0)
    nearest = start[None, :, :] + t[:, :, None] * span[None, :, :]
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)


def farthest_from_ties(n_active, ties, dbu, step_um=SAMPLE_STEP_UM):
    """(distance in um, point) of the N+ point farthest from any tie, or None with no N+ area.

    N+ and ties never overlap (a tie is pSD and N+ is not), so the distance to the ties is the
    distance to their nearest edge. A point of the area lies at most half a sample diagonal from a
    sample, which the result includes, so it never reads short.
    """
    if n_active.is_empty():
        return None
    if ties.is_empty():
        return math.inf, None
    edges = edge_array(ties)
    step = max(1, int(round(step_um / dbu)))
    worst = (-1.0, None)
    for polygon in n_active.each():
        points = np.array([(p.x, p.y) for p in sample_points(polygon, step)], dtype=float)
        for chunk in range(0, len(points), 2000):
            part = points[chunk:chunk + 2000]
            distance = distances_to_edges(part, edges)
            index = int(distance.argmax())
            if distance[index] > worst[0]:
                worst = (float(distance[index]), db.Point(int(part[index][0]), int(part[index][1])))
    return worst[0] * dbu + step * dbu / math.sqrt(2), worst[1]


# Wide lines

def smallest_wide_space(metal, rule, dbu):
    """(space in um, edge pair) beside a line wider than the rule's width, or None if none is in reach.

    Only the outline of the wide part itself faces a neighbour, and its run is measured along that part.
    A narrow ring that a wide strap joins is wide only where the strap is, so a neighbour beside the rest
    of the ring is judged by the plain spacing rule, which is not ours to measure.
    """
    half = int(math.floor(rule.wider_than_um / 2 / dbu))
    metal = metal.merged()
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    outline = wide.edges() & metal.edges()
    window = int(round((rule.space_um + SEARCH_PAST_RULE_UM) / dbu))
    run = int(round(rule.run_above_um / dbu)) + 1
    pairs = outline.separation_check(metal.edges(), window, False, db.Metrics.Euclidian, None, run, None)
    best = None
    for pair in pairs.each():
        space = pair.distance() * dbu
        if space <= 0:
            continue
        if best is None or space < best[0]:
            best = (space, pair)
    return best


def wide_margins(layout, top):
    dbu = layout.dbu
    results = []
    for rule in WIDE_RULES:
        found = smallest_wide_space(region(layout, top, rule.gds), rule, dbu)
        results.append((rule, found))
    return results


def worst_margin(values):
    """Smallest of (margin, label) pairs, ignoring None; None when there is nothing to judge."""
    judged = [value for value in values if value is not None]
    return min(judged, key=lambda item: item[0]) if judged else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds)
    except RuleError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu

    n_active, ties = tie_regions(layout, top)
    farthest = farthest_from_ties(n_active, ties, dbu)
    if farthest is None:
        print("LU.b: no N+ area outside a well")
    else:
        distance, point = farthest
        if math.isinf(distance):
            print("LU.b: N+ areas outside a well but no substrate tie")
            print("lub_margin_um = -inf")
        else:
            print(f"LU.b: farthest N+ point {distance:.3f} um from a tie at "
                  f"({point.x * dbu:.2f}, {point.y * dbu:.2f})")
            print(f"lub_margin_um = {TIE_REACH_UM - distance:.3f}")

    margins = []
    for rule, found in wide_margins(layout, top):
        label = (f"{rule.layer} wider than {rule.wider_than_um} um, run above "
                 f"{rule.run_above_um} um, {rule.space_um} um")
        if found is None:
            print(f"{label}: no wide line with a neighbour within "
                  f"{rule.space_um + SEARCH_PAST_RULE_UM:.2f} um")
            continue
        space, pair = found
        box = pair.bbox()
        print(f"{label}: smallest space {space:.3f} um near "
              f"({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f})")
        margins.append((space - rule.space_um, label))
    worst = worst_margin(margins)
    if worst is None:
        print("wide-line spacing: no wide line has a neighbour in reach")
    else:
        print(f"wide_space_margin_um = {worst[0]:.3f}")
        print(f"worst wide-line space: {worst[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

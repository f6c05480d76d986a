#!/usr/bin/env python3

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1 = (8, 0)
NEEDED = {"Activ": ACTIV, "Metal1": METAL1}

# (layer, name, width above, parallel run above, least space) in um
WIDE_METAL = [
    (METAL1, "Metal1", 0.3, 1.0, 0.22),
    (METAL1, "Metal1", 10.0, 10.0, 0.6),
    *[(layer, name, width, run, space)
      for layer, name in (((10, 0), "Metal2"), ((30, 0), "Metal3"), ((50, 0), "Metal4"), ((67, 0), "Metal5"))
      for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))],
    ((134, 0), "TopMetal2", 5.0, 50.0, 5.0),
]
TIE_REACH = 20.0  # LU.b


class MissingInput(Exception):
    pass


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def top_cell(path):
    if not Path(path).is_file():
        raise MissingInput(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MissingInput(f"{path}: {len(tops)} top cells, one expected")
    cell = tops[0]
    for name, layer in NEEDED.items():
        if flat(layout, cell, layer).is_empty():
            raise MissingInput(f"{path}: no shapes on {name} ({layer[0]}/{layer[1]})")
    return layout, cell


def circle(radius, dbu, sides=64):
    # The polygon lies inside the circle, so the reach it gives is a little short, never long.
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)), round(radius / dbu * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def tie_distance(layout, cell):
    activ, psd, nwell = (flat(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = db.Region()
    for polygon in ties.each():
        reach += db.Region(polygon).minkowski_sum(circle(TIE_REACH, layout.dbu))
    far = n_plus - reach.merged()
    return [f"LU.b: N+ Activ farther than {TIE_REACH:g} um from a substrate tie at {box.to_dtype(layout.dbu)}" for box in (p.bbox() for p in far.each())]


def run_beside(edge, other):
    """Length of the projection of other onto edge, in database units."""
    length = edge.length()
    ends = sorted(((point.x - edge.p1.x) * edge.dx() + (point.y - edge.p1.y) * edge.dy()) / length for point in (other.p1, other.p2))
    return min(ends[1], length) - max(ends[0], 0)


def wide_spacing(layout, cell):
    found = []
    for layer, name, width, run, space in WIDE_METAL:
        metal = flat(layout, cell, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal  # parts wider than width
        if wide.is_empty():
            continue
        touch = wide.sized(1)
        least_run = round(run / layout.dbu) + 1
        pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Euclidian, None, least_run, None)
        for pair in pairs.each():
            # A line that tapers carries its wide part and its narrow part on one edge, so the edge is
            # cut to the wide part and the run is measured along that part alone.
            if any(run_beside(part, other) >= least_run
                   for edge, other in ((pair.first, pair.second), (pair.second, pair.first))
                   for part in (db.Edges([edge]) & touch).each()):
                where = pair.bbox().to_dtype(layout.dbu)
                found.append(f"{name}: space under {space:g} um beside a line wider than {width:g} um over a run above {run:g} um at {where}")
    return found


def check(path):
    layout, cell = top_cell(path)
    return tie_distance(layout, cell) + wide_spacing(layout, cell)


def main(paths):
    if not paths:
        print("usage: rules.py CELL.gds [...]", file=sys.stderr)
        return 2
    worst = 0
    for path in paths:
        try:
            found = check(path)
        except MissingInput as error:
            print(f"FAIL {error}")
            worst = 2
            continue
        for line in found:
            print(f"FAIL {path}: {line}")
        if found:
            worst = max(worst, 1)
        else:
            print(f"pass {path}: LU.b and wide-metal spacing")
    return worst


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

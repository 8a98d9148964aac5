import argparse
import math
import os
import re
import sys

import numpy as np
import klayout.db as db

# The printed figure is an upper bound at most this far above the true largest distance.
TOLERANCE_UM = 0.01

# GDS LAYERS (the kit's layer map)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


class LayoutError(Exception):
    pass


# READING

def read_top(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: needs exactly one top cell, found {names}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def derive(layout, top):
    """(N+ areas outside an n-well, substrate ties), as the kit's DRC deck derives them."""
    def get(layer):
        return region(layout, top, layer)

    chip = db.Region(top.bbox())
    digisub = get(DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = chip - get(PWELL_BLOCK) - get(NWELL) - digisub_gap

    activ = get(ACTIV)
    nactiv = activ - (get(PSD) + get(NSD_BLOCK))
    pactiv = activ & get(PSD)
    return (nactiv & pwell).merged(), (pactiv & pwell).merged()


def edges(area, dbu):
    """Every edge of the merged polygons, holes included, as rows x1 y1 x2 y2 in um."""
    rows = [(edge.x1, edge.y1, edge.x2, edge.y2) for edge in area.edges()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


# DISTANCE

def distance(points, sides):
    """Euclidean distance from each point to the area bounded by sides, zero inside it."""
    out = np.empty(len(points))
    chunk = max(1, 2_000_000 // len(sides))
    x1, y1, x2, y2 = sides.T
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    for start in range(0, len(points), chunk):
        px = points[start:start + chunk, 0:1]
        py = points[start:start + chunk, 1:2]

        # nearest point of each side
        t = np.clip(((px - x1) * dx + (py - y1) * dy) / length2, 0.0, 1.0)
        nearest = np.hypot(px - x1 - t * dx, py - y1 - t * dy).min(axis=1)

        # even-odd crossings to the right of the point
        spans = (y1 > py) != (y2 > py)
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = x1 + (py - y1) * dx / dy
        inside = (spans & (px < cross)).sum(axis=1) % 2 == 1

        out[start:start + chunk] = np.where(inside, 0.0, nearest)
    return out


def farthest(nplus, ties, tolerance=TOLERANCE_UM):
    """(largest distance from a point of nplus to ties, a point near it), from edge arrays in um.

    The distance to the ties moves no faster than the point, so a square of half-diagonal r around
    c holds nothing farther than d(c) + r, and the point of nplus nearest to c lies at least
    d(c) - |c - nplus| away. Squares are quartered until the two bounds meet within tolerance.
    """
    corners = np.vstack([nplus[:, 0:2], nplus[:, 2:4]])
    reach = distance(corners, ties)
    best = reach.max()
    where = corners[reach.argmax()]

    low, high = nplus[:, 0:2].min(axis=0), nplus[:, 0:2].max(axis=0)
    half = max(high - low) / 2 or tolerance
    centres = ((low + high) / 2).reshape(1, 2)
    steps = np.array([[-1, -1], [-1, 1], [1, -1], [1, 1]], dtype=float)
    while True:
        radius = half * math.sqrt(2)
        reach = distance(centres, ties)
        gap = distance(centres, nplus)
        touch = gap <= radius
        centres, reach, gap = centres[touch], reach[touch], gap[touch]

        lower = reach - gap
        if len(lower) and lower.max() > best:
            best = lower.max()
            where = centres[lower.argmax()]

        upper = reach + radius
        open_ = upper > best
        centres, upper = centres[open_], upper[open_]
        if 2 * radius <= tolerance or not len(centres):
            if len(upper) and upper.max() > best:
                return upper.max(), centres[upper.argmax()]
            return best, where

        half /= 2
        centres = (centres[:, None, :] + half * steps[None, :, :]).reshape(-1, 2)


# CELLS

def measure(path):
    layout, top = read_top(path)
    nplus, ties = derive(layout, top)
    if nplus.is_empty():
        raise LayoutError(f"{path}: {top.name} has no N+ area outside an n-well")
    if ties.is_empty():
        raise LayoutError(f"{path}: {top.name} has no substrate tie")
    worst, point = farthest(edges(nplus, layout.dbu), edges(ties, layout.dbu))
    if not math.isfinite(worst):
        raise LayoutError(f"{path}: {top.name}: the distance is not finite")
    return top.name, worst, point


def subcircuits(path):
    try:
        with open(path) as netlist:
            return {match[1].lower() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)", netlist.read())}
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None


def main(argv):
    parser = argparse.ArgumentParser(
        description="Largest distance from any point of an N+ area outside an n-well to the nearest substrate tie (LU.b).")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--netlist", help="a netlist whose subcircuits must be exactly the cells measured")
    args = parser.parse_args(argv[1:])

    try:
        results = [measure(path) for path in args.gds]
        if args.netlist:
            held, measured = subcircuits(args.netlist), {name.lower() for name, _, _ in results}
            if held != measured:
                raise LayoutError(f"{args.netlist} holds {', '.join(sorted(held)) or 'no subcircuit'}, "
                                  f"the layouts {', '.join(sorted(measured))}")
    except LayoutError as error:
        print(f"lub: {error}", file=sys.stderr)
        return 1

    # Every cell's figure goes out under one name, so a row judges the worst of them. It is
    # rounded up, since it bounds the distance from above.
    for name, worst, point in results:
        print(f"{name}: worst N+ point near ({point[0]:.3f}, {point[1]:.3f}) um (figure rounded up, resolution {TOLERANCE_UM} um)")
        print(f"lub_um = {math.ceil(worst * 1000) / 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

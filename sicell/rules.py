# ------------------------------------------------------------------------------
# rules.py    latch-up tie distance and wide-metal spacing
# ------------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL       = (46, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules, in um
# ------------------------------------------------------------------------------
TIE_DISTANCE = 20.0

# rule, layer, wider than, run above, space
WIDE_RULES = (
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("Mn.e",   "Metal2",     0.39,  1.0, 0.24),
    ("Mn.f",   "Metal2",    10.0,  10.0, 0.60),
    ("Mn.e",   "Metal3",     0.39,  1.0, 0.24),
    ("Mn.f",   "Metal3",    10.0,  10.0, 0.60),
    ("Mn.e",   "Metal4",     0.39,  1.0, 0.24),
    ("Mn.f",   "Metal4",    10.0,  10.0, 0.60),
    ("Mn.e",   "Metal5",     0.39,  1.0, 0.24),
    ("Mn.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
)

# ------------------------------------------------------------------------------
# GDS stream
# ------------------------------------------------------------------------------
HEADER      = b"\x00\x06\x00\x02"
ENDLIB      = 0x04
LAST_RECORD = 0x3B


class LayoutError(Exception):
    pass


def check_stream(data):
    # Walk the record framing first, because the reader takes OASIS, CIF or DXF
    # under any file name and ignores data after ENDLIB.
    if not data.startswith(HEADER):
        raise LayoutError("not a GDS stream (no HEADER record)")
    size = len(data)
    position = 0
    while position + 4 <= size:
        length = data[position] << 8 | data[position + 1]
        kind = data[position + 2]
        end = position + length
        if length < 4 or length & 1 or end > size or kind > LAST_RECORD:
            raise LayoutError(f"broken record at byte {position}")
        if kind == ENDLIB:
            if data[end:].strip(b"\0"):
                raise LayoutError(f"data after ENDLIB at byte {end}")
            return
        position = end
    raise LayoutError("the stream ends without an ENDLIB record")


def read_layout(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        data = stream.read()
    if not data:
        raise LayoutError(f"{path}: empty file")
    try:
        check_stream(data)
    except LayoutError as error:
        raise LayoutError(f"{path}: {error}") from None
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    return layout


def top_cell(layout, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"expected one top cell, found {len(tops)} ({names}); name the cell")
    return tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# LU.b: N+ active in PWell near a substrate tie
# ------------------------------------------------------------------------------
def tie_regions(layout, cell):
    """N+ active inside PWell and the substrate ties, derived as in the layout rules."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    pwell_block = shapes(layout, cell, PWELL_BLOCK)
    pwell_drawing = shapes(layout, cell, PWELL)

    nsd = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) + (activ & shapes(layout, cell, NSD))
    frame = db.Region(cell.bbox().enlarged(1, 1))
    pwell = ((frame - (nwell + pwell_block)) + pwell_drawing).merged()

    n_plus = (activ & nsd & pwell).merged()
    ties = (activ & psd).merged().inside(pwell)
    return n_plus, ties


def counter_clockwise(points):
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points = points[::-1]
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def disk(radius):
    """Convex polygon inside a circle, close enough that its sag stays under one grid step."""
    count = max(8, 4 * math.ceil(math.pi * math.sqrt(radius) / 4))
    points = {(round(radius * math.cos(2 * math.pi * (k + 0.5) / count)),
               round(radius * math.sin(2 * math.pi * (k + 0.5) / count))) for k in range(count)}
    return counter_clockwise(convex_hull(sorted(points)))


def convex_hull(points):
    def half(sequence):
        chain = []
        for point in sequence:
            while len(chain) >= 2 and cross(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]
    return half(points) + half(points[::-1])


def cross(origin, a, b):
    return (a[0] - origin[0]) * (b[1] - origin[1]) - (a[1] - origin[1]) * (b[0] - origin[0])


def convex_sum(first, second):
    """Minkowski sum of two convex counter-clockwise polygons by merging their edges."""
    first = first + first[:2]
    second = second + second[:2]
    i = j = 0
    result = []
    while i < len(first) - 2 or j < len(second) - 2:
        result.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        turn = ((first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1])
                - (first[i + 1][1] - first[i][1]) * (second[j + 1][0] - second[j][0]))
        if turn >= 0 and i < len(first) - 2:
            i += 1
        if turn <= 0 and j < len(second) - 2:
            j += 1
    return db.Polygon(result)


def convex_pieces(region):
    # Grow convex pieces one by one, because the library sum of a ring with its
    # hole is slow at fine circle steps.
    pieces = region.decompose_convex_to_region()
    pieces.merged_semantics = False
    return [(piece.bbox(), counter_clockwise([(point.x, point.y) for point in piece.each_point_hull()]))
            for piece in pieces.each()]


def grown(pieces, radius, target):
    """Ties grown by radius, leaving out pieces too far away to reach the target box."""
    circle = disk(radius)
    reach = target.enlarged(radius, radius)
    return db.Region([convex_sum(points, circle) for box, points in pieces if box.touches(reach)]).merged()


def tie_distance(n_plus, ties, limit):
    """Worst distance from N+ to the nearest tie, in grid steps, and the N+ left beyond the limit."""
    pieces = convex_pieces(ties)
    beyond = (n_plus - grown(pieces, limit, n_plus.bbox())).merged()

    # bisection on the grid, keeping what is still uncovered at the lower end
    if beyond.is_empty():
        low, high, rest = 0, limit, n_plus
    else:
        box = (n_plus + ties).bbox()
        low, high, rest = limit, math.ceil(math.hypot(box.width(), box.height())) + 2, beyond
    while high - low > 1:
        middle = (low + high) // 2
        left = rest - grown(pieces, middle, rest.bbox())
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, beyond


def check_ties(layout, cell):
    n_plus, ties = tie_regions(layout, cell)
    if n_plus.is_empty():
        return 0.0, []
    if ties.is_empty():
        raise LayoutError("N+ active area but no substrate tie in the layout")
    dbu = layout.dbu
    worst, beyond = tie_distance(n_plus, ties, round(TIE_DISTANCE / dbu))
    places = [polygon.bbox().to_dtype(dbu) for polygon in beyond.each()]
    return worst * dbu, places


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def wide_spacing(metal, width, run, space, inductor=None):
    """Edge pairs closer than space beside parts wider than width, facing over more than run."""
    wide = metal.sized(-(width // 2)).sized(width // 2) & metal
    if wide.is_empty():
        return []
    wide_edges = metal.edges() & wide
    pairs = wide_edges.separation_check(metal.edges(), space, False, db.Metrics.Projection,
                                        None, run + 1, None)
    if inductor is not None:
        pairs = pairs.not_inside(inductor)

    # a pair between two wide lines is found from both sides
    found = {}
    for pair in pairs.each():
        key = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
        found.setdefault(key, pair)
    return list(found.values())


def check_metals(layout, cell):
    dbu = layout.dbu
    inductor = shapes(layout, cell, IND)
    violations = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        pairs = wide_spacing(metal, round(width / dbu), round(run / dbu), round(space / dbu),
                             inductor if rule == "TM2.bR" else None)
        for pair in pairs:
            facing = min(pair.first.length(), pair.second.length())
            violations.append({
                "rule":     rule,
                "layer":    name,
                "space_um": pair.distance() * dbu,
                "limit_um": space,
                "run_um":   facing * dbu,
                "place":    pair.bbox().center().to_dtype(dbu),
            })
    return violations


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def measure(path, cell_name=None):
    layout = read_layout(path)
    cell = top_cell(layout, cell_name)
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} holds no shapes")
    worst, beyond = check_ties(layout, cell)
    return {"lu_b_worst_um": worst, "lu_b_beyond": beyond, "wide_space": check_metals(layout, cell)}


def main(argv):
    if len(argv) not in (2, 3):
        raise LayoutError("usage: python3 -m sicell.rules FILE.gds [CELL]")
    result = measure(argv[1], argv[2] if len(argv) == 3 else None)

    print(f"lu_b_worst_um = {result['lu_b_worst_um']:.3f}")
    for box in result["lu_b_beyond"]:
        center = box.center()
        print(f"LU.b   N+ active beyond {TIE_DISTANCE:g} um of a substrate tie at ({center.x:.3f}, {center.y:.3f}) um,"
              f" {box.width():.3f} x {box.height():.3f} um")

    print(f"wide_space_violations = {len(result['wide_space'])}")
    for item in result["wide_space"]:
        place = item["place"]
        print(f"{item['rule']:<6} {item['layer']} space {item['space_um']:.3f} um < {item['limit_um']:.2f} um"
              f" over {item['run_um']:.3f} um at ({place.x:.3f}, {place.y:.3f}) um")

    return 0 if not result["lu_b_beyond"] and not result["wide_space"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (LayoutError, OSError) as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)

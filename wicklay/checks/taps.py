# ---------------------------------------------------------------------------
# taps.py  well and substrate tap distance of blocks
# ---------------------------------------------------------------------------

import math

import klayout.db as db

from wicklay import description
from wicklay.checks import failed
from wicklay.checks.pins import described, guarded, open_top, region
from wicklay.tech import sky130 as tech

TILE = "a tile is tapless by design and is judged between straps by sign-off"

DEEP_NWELL = tech.LAYERS["dnwell"]
DEEP = f"deep n-well is not modelled, and the cell holds some on {DEEP_NWELL[0]}/{DEEP_NWELL[1]}"

# Taps are grown on a grid SCALE times finer than the database unit, so that
# the circle fits between its radius and one unit more on integer vertices.
# MARGIN sub-units are kept clear of both bounds because the merges round
# edge crossings to the grid.
SCALE         = 32
MARGIN        = 2
MAGNIFY       = db.ICplxTrans(SCALE)
COARSEST_DBU  = 0.001


def limit(entry, name):
    """The block's tap_distance in um, read as the generators read it."""
    return description.tap_distance(entry, f"cells/{name}.yaml")

# ---------------------------------------------------------------------------
# Grown taps
# ---------------------------------------------------------------------------


def encloses(points, inner, outer):
    """Whether every vertex is inside the outer radius and every edge clear of the inner one."""
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        if cross <= 0 or x0 * x0 + y0 * y0 > outer * outer:
            return False
        if cross * cross < inner * inner * ((x1 - x0) ** 2 + (y1 - y0) ** 2):
            return False
    return True


def circle(radius):
    """A polygon that holds the circle of the radius in dbu and lies within one dbu of it, in sub-units."""
    inner = SCALE * radius + MARGIN
    outer = SCALE * (radius + 1) - MARGIN
    middle = outer - 1
    lowest = middle - math.sqrt(0.5)
    sides = max(8, math.ceil(math.pi / math.acos(inner / lowest)))
    while True:
        points = [(round(middle * math.cos(2 * math.pi * index / sides)),
                   round(middle * math.sin(2 * math.pi * index / sides))) for index in range(sides)]
        if encloses(points, inner, outer):
            return db.Polygon([db.Point(x, y) for x, y in points])
        sides += 4


def apart(one, other):
    """Least distance between two boxes."""
    dx = max(0, one.left - other.right, other.left - one.right)
    dy = max(0, one.bottom - other.top, other.bottom - one.top)
    return math.hypot(dx, dy)


def pieces(pairs):
    """Every polygon of the targets, with its own taps as (distance, tap), nearest first."""
    found = []
    for target, taps in pairs:
        polygons = list(taps.each())
        for piece in target.each():
            box = piece.bbox()
            near = sorted(((apart(box, tap.bbox()), index) for index, tap in enumerate(polygons)))
            found.append((piece, [(distance, polygons[index]) for distance, index in near]))
    return found


def uncovered(found, radius):
    """Index and part of the first piece left farther than the radius in dbu from its taps, or None."""
    shape = circle(radius) if radius > 0 else None
    grown = {}
    for number, (piece, near) in enumerate(found):
        left = db.Region(piece)
        for distance, tap in near:
            # Taps beyond the radius plus one dbu can reach no part of the piece
            if distance > SCALE * (radius + 1):
                break
            key = id(tap)
            if key not in grown:
                # Summed from the circle's side, which klayout does several times faster
                grown[key] = db.Region(shape.minkowski_sum(tap, False) if shape else tap)
            left -= grown[key]
            if left.is_empty():
                break
        if not left.is_empty():
            return number, left
    return None


def reach(found, most):
    """Least radius in dbu, up to `most`, that covers every piece, or None.

    The true distance lies within one dbu of the radius found, because each
    trial circle holds its radius and stays short of one dbu more.
    """
    if uncovered(found, most):
        return None
    low, high = 0, most
    while low < high:
        middle = (low + high) // 2
        left = uncovered(found, middle)
        if left is None:
            high = middle
        else:
            # Try the piece that failed first from now on
            found.insert(0, found.pop(left[0]))
            low = middle + 1
    return low

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------


def refuse_deep_well(layout, cell):
    if not region(layout, cell, *DEEP_NWELL).is_empty():
        raise ValueError(DEEP)


def judge(name, gds, distance):
    """PASS when each n-well lies within the distance of an n-tap and p-diffusion of a p-tap.

    Every point of a well is judged, not only the diffusion in it, which is
    stricter than the kit's latch-up rule. A tap counts only under its own
    implant (nsdm in a well, psdm outside one), and two wells that meet at a
    corner are two wells. Deep n-well is refused.
    """
    layout, cell = open_top(gds, name)
    dbu = layout.dbu
    if dbu > COARSEST_DBU * (1 + 1e-9):
        raise ValueError(f"{gds}: database unit {dbu:g} um is too coarse to measure to 1 nm")
    refuse_deep_well(layout, cell)
    most = round(distance / dbu)

    # Taps and targets, in sub-units
    tap = region(layout, cell, *tech.LAYERS["tap"]).merged().transformed(MAGNIFY)
    # Wells that meet only at a corner stay apart, because a point contact
    # carries no current
    nwell = region(layout, cell, *tech.LAYERS["nwell"]).merged(True, 0).transformed(MAGNIFY)
    diff = region(layout, cell, *tech.LAYERS["diff"]).merged().transformed(MAGNIFY)
    nsdm = region(layout, cell, *tech.LAYERS["nsdm"]).merged().transformed(MAGNIFY)
    psdm = region(layout, cell, *tech.LAYERS["psdm"]).merged().transformed(MAGNIFY)

    # A tap takes its kind from the well and its own implant
    ntap = (tap & nwell & nsdm) - psdm
    ptap = ((tap - nwell) & psdm) - nsdm
    pdiff = diff - nwell

    # A well counts only the n-taps inside it; the substrate is one body
    faults = []
    wells = []
    for well in nwell.each():
        own = db.Region(well)
        inside = ntap & own
        if inside.is_empty():
            spot = well.bbox().center()
            faults.append(f"n-well at ({spot.x / SCALE * dbu:.3f}, {spot.y / SCALE * dbu:.3f}) holds no n-tap")
        else:
            wells.append((own, inside))
    if not pdiff.is_empty() and ptap.is_empty():
        faults.append("p-diffusion but no p-tap")
    kinds = [("n-well", "an n-tap", wells, nwell.is_empty()),
             ("p-diffusion", "a p-tap", [(pdiff, ptap)] if not ptap.is_empty() else [], pdiff.is_empty())]

    # Least covering radius of each kind
    found = []
    for kind, tap_name, pairs, absent in kinds:
        if absent:
            found.append(f"no {kind}")
            continue
        if not pairs:
            continue
        parts = pieces(pairs)
        radius = reach(parts, most)
        if radius is None:
            spot = uncovered(parts, most)[1].bbox().center()
            faults.append(f"{kind} at ({spot.x / SCALE * dbu:.3f}, {spot.y / SCALE * dbu:.3f}) is farther than "
                          f"{distance:g} um from {tap_name}")
        else:
            found.append(f"{kind} within {radius * dbu:.3f} um of {tap_name}")

    if faults:
        return failed("taps", name, faults)
    return f"PASS taps {name}: " + ", ".join(found) + f" (limit {distance:g} um)"


def judge_tile(name, gds):
    layout, cell = open_top(gds, name)
    refuse_deep_well(layout, cell)
    return f"SKIP taps {name}: {TILE}"


def run(root, out):
    lines = []
    for name, entry, error in described(root):
        gds = out / "gds" / f"{name}.gds"
        if error:
            lines.append(f"FAIL taps {name}: {error}")
        elif entry.get("row"):
            lines.append(guarded("taps", name, judge_tile, name, gds))
        else:
            try:
                distance = limit(entry, name)
            except ValueError as fault:
                lines.append(f"FAIL taps {name}: {fault}")
                continue
            lines.append(guarded("taps", name, judge, name, gds, distance))
    if not lines:
        lines.append("FAIL taps: no cell is described")
    return lines

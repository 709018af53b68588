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


def limit(entry, name):
    """The block's tap_distance in um, read as the generators read it."""
    return description.tap_distance(entry, f"cells/{name}.yaml")


def circle(radius, step):
    """A polygon inscribed in a circle of the radius, short of it by under one grid step (both in dbu)."""
    # Vertices are truncated toward the centre so that the polygon stays
    # inside the circle, and the truncation is paid from the same grid step.
    budget = step - math.sqrt(2)
    sides = 8
    while radius * (1 - math.cos(math.pi / sides)) >= budget:
        sides += 4
    points = [db.Point(int(radius * math.cos(2 * math.pi * index / sides)),
                       int(radius * math.sin(2 * math.pi * index / sides))) for index in range(sides)]
    return db.Polygon(points)


def uncovered(pairs, radius, step):
    """What of each target lies farther than the radius from its own taps."""
    left = db.Region()
    for target, taps in pairs:
        grown = taps.minkowski_sum(circle(radius, step)) if radius > 0 else taps
        left += target - grown
    return left


def reach(pairs, most, step):
    """Least radius in dbu, in grid steps up to `most`, that covers every target, or None."""
    if not uncovered(pairs, most, step).is_empty():
        return None
    low, high = 0, math.ceil(most / step)
    while low < high:
        middle = (low + high) // 2
        if uncovered(pairs, min(middle * step, most), step).is_empty():
            high = middle
        else:
            low = middle + 1
    return min(low * step, most)


def judge(name, gds, distance):
    layout, cell = open_top(gds, name)
    dbu = layout.dbu
    step = round(tech.GRID / dbu)
    most = round(distance / dbu)
    # The circle's truncated vertices need a few database units of room in a grid step
    if step < 4:
        raise ValueError(f"{gds}: database unit {dbu:g} um is too coarse to measure on the {tech.GRID} um grid")

    # Taps and targets
    tap = region(layout, cell, *tech.LAYERS["tap"]).merged()
    nwell = region(layout, cell, *tech.LAYERS["nwell"]).merged()
    diff = region(layout, cell, *tech.LAYERS["diff"]).merged()
    ntap, ptap = tap & nwell, tap - nwell
    pdiff = diff - nwell

    # A well counts only the n-taps inside it; the substrate is one body
    faults = []
    wells = []
    for well in nwell.each():
        own = db.Region(well)
        inside = ntap & own
        if inside.is_empty():
            spot = well.bbox().center()
            faults.append(f"n-well at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) holds no n-tap")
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
        radius = reach(pairs, most, step)
        if radius is None:
            spot = next(uncovered(pairs, most, step).each()).bbox().center()
            faults.append(f"{kind} at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) is farther than "
                          f"{distance:g} um from {tap_name}")
        else:
            found.append(f"{kind} within {radius * dbu:.3f} um of {tap_name}")

    if faults:
        return failed("taps", name, faults)
    return f"PASS taps {name}: " + ", ".join(found) + f" (limit {distance:g} um)"


def run(root, out):
    lines = []
    for name, entry, error in described(root):
        if error:
            lines.append(f"FAIL taps {name}: {error}")
        elif entry.get("row"):
            lines.append(f"SKIP taps {name}: {TILE}")
        else:
            try:
                distance = limit(entry, name)
            except ValueError as fault:
                lines.append(f"FAIL taps {name}: {fault}")
                continue
            lines.append(guarded("taps", name, judge, name, out / "gds" / f"{name}.gds", distance))
    if not lines:
        lines.append("FAIL taps: no cell is described")
    return lines

# ---------------------------------------------------------------------------
# rings.py  guard rings closed around their devices
# ---------------------------------------------------------------------------

import importlib

import klayout.db as db

from wicklay import description
from wicklay.canvas import Canvas
from wicklay.checks import failed
from wicklay.checks.pins import described, guarded, open_top, region
from wicklay.tech import sky130 as tech

TYPES = ("ptap", "ntap")
AXES = ("x", "y")


def primitive():
    """The ring generator, loaded when a ring is first judged."""
    try:
        return importlib.import_module("wicklay.primitives.ring")
    except ImportError as error:
        raise ValueError(f"the ring primitive cannot be loaded ({error})") from None

# ---------------------------------------------------------------------------
# Rings named by a description
# ---------------------------------------------------------------------------


def guarded_device(entry, where):
    """(ring mapping, ring type, fingers) of a ring cell."""
    ring = entry.get("ring")
    if not isinstance(ring, dict):
        raise ValueError(f"{where}: 'ring' must be a mapping with type, inner, width and contact_pitch")
    kind = ring.get("type")
    if kind not in TYPES:
        raise ValueError(f"{where}.ring.type: {kind!r} is not one of {', '.join(TYPES)}")
    device = entry.get("device")
    if not isinstance(device, dict):
        raise ValueError(f"{where}: 'device' must be the mapping of the guarded MOS")
    return ring, kind, description.whole(device.get("fingers", 1), f"{where}.device.fingers")


def named(root, name, entry, seen=()):
    """Every guard ring the block holds, as (where, ring mapping, type, fingers)."""
    kind = entry["generator"]
    if kind == "ring":
        return [(name, *guarded_device(entry, name))]
    if kind == "array":
        return [array_ring(root, name, entry)]
    if kind != "mirror":
        return []
    sample, axis = entry.get("sample"), entry.get("axis")
    if not isinstance(sample, str):
        raise ValueError(f"{name}: 'sample' must name the mirrored cell")
    if axis not in AXES:
        raise ValueError(f"{name}.axis: {axis!r} is not one of {', '.join(AXES)}")
    if sample in seen or sample == name:
        raise ValueError(f"{name}: the samples loop back to {sample}")
    copied = description.load(root / "cells" / f"{sample}.yaml")
    return 2 * named(root, sample, copied, (*seen, name))


def array_ring(root, name, entry):
    """The array's ring as drawn, around every device of the array."""
    from wicklay.cells import array
    try:
        drawn, gates = array.guarded_gates(entry, root)
    except description.DescriptionError as error:
        raise ValueError(str(error)) from None
    return name, drawn, drawn["type"], gates

# ---------------------------------------------------------------------------
# Ring closure
# ---------------------------------------------------------------------------


def to_box(box, dbu):
    x0, y0, x1, y1 = box
    return db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))


def closed(tap, inner=None, dbu=0.001):
    """None when the tap is one polygon with one hole over the inner box (um), else the fault."""
    # Corners that only touch are kept apart, because a point contact
    # carries no current and leaves the ring open
    pieces = list(tap.merged(True, 0).each())
    if len(pieces) != 1:
        return f"the tap is {len(pieces)} pieces, not one"
    ring = pieces[0]
    if ring.holes() != 1:
        return f"the tap has {ring.holes()} holes, not one"
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    if inner is not None and not (db.Region(to_box(inner, dbu)) - hole).is_empty():
        box = hole.bbox()
        return (f"the hole ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}, {box.right * dbu:.3f}, "
                f"{box.top * dbu:.3f}) does not cover the inner box {tuple(inner)}")
    return None


def alone(name, rings):
    """Each distinct ring drawn on its own canvas must close."""
    generator = primitive()
    faults, drawn = [], set()
    for where, ring, kind, _ in rings:
        key = repr(sorted(ring.items()))
        if key in drawn:
            continue
        drawn.add(key)
        canvas = Canvas(f"{name}_ring")
        made = generator.draw(canvas, ring, 0.0, 0.0, where=f"{where}.ring")
        fault = closed(canvas.region("tap"), made.inner, canvas.layout.dbu)
        if fault:
            faults.append(f"{kind} ring of {where} drawn alone: {fault}")
    return faults


def holes(tap):
    """Every hole of the merged tap, as a Region each."""
    found = []
    for polygon in tap.merged(True, 0).each():
        for index in range(polygon.holes()):
            found.append(db.Region(db.Polygon(list(polygon.each_point_hole(index)))))
    return found


def in_block(layout, cell, rings):
    """The block's tap of each type has one hole a ring, each around its device's gates."""
    dbu = layout.dbu
    tap = region(layout, cell, *tech.LAYERS["tap"])
    nwell = region(layout, cell, *tech.LAYERS["nwell"])
    gates = (region(layout, cell, *tech.LAYERS["poly"]) & region(layout, cell, *tech.LAYERS["diff"])).merged()
    boxes = [gate.bbox() for gate in gates.each()]
    faults, counts = [], []
    for kind in TYPES:
        wanted = sorted(fingers for _, _, ring_kind, fingers in rings if ring_kind == kind)
        if not wanted:
            continue
        typed = tap & nwell if kind == "ntap" else tap - nwell
        found = holes(typed)
        if len(found) != len(wanted):
            faults.append(f"the {kind} tap has {len(found)} holes for {len(wanted)} named rings")
            continue
        held = []
        for hole in found:
            held.append(sum(1 for box in boxes if (db.Region(box) - hole).is_empty()))
        if sorted(held) != wanted:
            spots = ", ".join(f"{count} at ({hole.bbox().center().x * dbu:.3f}, {hole.bbox().center().y * dbu:.3f})"
                              for count, hole in zip(held, found))
            faults.append(f"the {kind} holes hold {spots} gates where the rings guard "
                          f"{', '.join(map(str, wanted))}")
            continue
        counts.append(f"{len(wanted)} {kind} around {'+'.join(map(str, sorted(held)))} gates")
    return faults, counts


def judge(name, gds, rings):
    faults = alone(name, rings)
    layout, cell = open_top(gds, name)
    more, counts = in_block(layout, cell, rings)
    faults += more
    if faults:
        return failed("rings", name, faults)
    return f"PASS rings {name}: closed alone and in the block, " + ", ".join(counts)


def run(root, out):
    lines = []
    for name, entry, error in described(root):
        if error:
            lines.append(f"FAIL rings {name}: {error}")
            continue
        try:
            rings = named(root, name, entry)
        except ValueError as fault:
            lines.append(f"FAIL rings {name}: {fault}")
            continue
        if not rings:
            lines.append(f"SKIP rings {name}: no guard ring named")
        else:
            lines.append(guarded("rings", name, judge, name, out / "gds" / f"{name}.gds", rings))
    if not lines:
        lines.append("FAIL rings: no cell is described")
    return lines

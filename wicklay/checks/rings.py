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
LOOPS = ("tap", "li1", "met1")
IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}


def loaded(module, what):
    try:
        return importlib.import_module(module)
    except ImportError as error:
        raise ValueError(f"the {what} cannot be loaded ({error})") from None


def primitive():
    """The ring generator, loaded when a ring is first judged."""
    return loaded("wicklay.primitives.ring", "ring primitive")


def placement():
    """The mirror generator, which places the rings of every kind of cell."""
    return loaded("wicklay.cells.mirror", "mirror generator")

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


def guarded_gates(root, name, entry):
    """Gates that the ring held in this cell's description guards."""
    if entry["generator"] == "array":
        from wicklay.cells import array
        return array.guarded_gates(entry, root)
    return guarded_device(entry, name)[2]


def named(root, name, entry):
    """Every guard ring the block holds, as (built ring in block um, gates it guards)."""
    if entry["generator"] == "ring":
        guarded_device(entry, name)
    _, built = placement().built({**entry, "cell": name}, root)
    gates = {}
    for ring in built:
        if ring.cell not in gates:
            held = entry if ring.cell == name else description.load(root / "cells" / f"{ring.cell}.yaml")
            gates[ring.cell] = guarded_gates(root, ring.cell, held)
    return [(ring, gates[ring.cell]) for ring in built]


def label(ring):
    copy = f" copy {ring.copy}" if ring.copy else ""
    return f"{ring.type} ring of {ring.cell}{copy}"

# ---------------------------------------------------------------------------
# Ring closure
# ---------------------------------------------------------------------------


def to_box(box, dbu):
    x0, y0, x1, y1 = box
    return db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))


def um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}, {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def closed(loop, inner=None, dbu=0.001, label="tap"):
    """None when the layer is one polygon with one hole over the inner box (um), else the fault."""
    # Corners that only touch are kept apart, because a point contact
    # carries no current and leaves the ring open
    pieces = list(loop.merged(True, 0).each())
    if len(pieces) != 1:
        return f"the {label} is {len(pieces)} pieces, not one"
    ring = pieces[0]
    if ring.holes() != 1:
        return f"the {label} has {ring.holes()} holes, not one"
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    if inner is not None and not (db.Region(to_box(inner, dbu)) - hole).is_empty():
        return f"the hole {um(hole.bbox(), dbu)} does not cover the inner box {tuple(inner)}"
    return None


def alone(rings):
    """Each distinct built ring, drawn on its own canvas, must close on every loop."""
    generator = primitive()
    faults, drawn = [], set()
    for ring, _ in rings:
        x0, y0, x1, y1 = ring.inner
        key = (ring.type, ring.width, ring.pitch, round(x1 - x0, 6), round(y1 - y0, 6))
        if key in drawn:
            continue
        drawn.add(key)
        canvas = Canvas("alone")
        generator.placed(canvas, ring, f"{ring.cell}.ring")
        for layer in LOOPS:
            fault = closed(canvas.region(layer), ring.inner, canvas.layout.dbu, layer)
            if fault:
                faults.append(f"{label(ring)} drawn alone: {fault}")
    return faults


def layers(layout, cell):
    """Each ring type's tap and the metal loops, flat."""
    found = {layer: region(layout, cell, *tech.LAYERS[layer]) for layer in ("tap", "li1", "met1", "nwell", "poly")}
    implants = {kind: region(layout, cell, *tech.LAYERS[implant]) for kind, implant in IMPLANTS.items()}
    # Poly over the tap blocks its implant and cuts the loop
    bare = found["tap"] - found["poly"]
    for kind in TYPES:
        other = "ptap" if kind == "ntap" else "ntap"
        typed = (bare & implants[kind]) - implants[other]
        found[kind] = typed & found["nwell"] if kind == "ntap" else typed - found["nwell"]
    return found


def loop_fault(drawn, ring, layer, dbu):
    """The fault of one loop of a ring, judged in the band of its built boxes."""
    inner = to_box(ring.inner, dbu)
    band = db.Region(to_box(ring.outer, dbu)) - db.Region(inner)
    loop = drawn & band
    # Bare parts of the band in horizontal strips, lowest first
    bare = (band - loop).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    pieces = sorted((piece.bbox() for piece in bare.each()), key=lambda box: (box.bottom, box.left))
    places = ", ".join(um(box, dbu) for box in pieces[:2])
    if len(pieces) > 2:
        places += f" and {len(pieces) - 2} more"
    fault = closed(loop, ring.inner, dbu, layer)
    if fault:
        return f"{fault}, bare at {places} um" if places else fault
    if places:
        return f"the {layer} leaves the band bare at {places} um"
    return None


def in_block(layout, cell, rings):
    """Every loop of each ring closed at its built boxes, with its own gates in the hole."""
    dbu = layout.dbu
    shapes = layers(layout, cell)
    gates = (region(layout, cell, *tech.LAYERS["poly"]) & region(layout, cell, *tech.LAYERS["diff"])).merged()
    boxes = [gate.bbox() for gate in gates.each()]
    faults, held = [], {}
    for ring, wanted in rings:
        for layer in LOOPS:
            fault = loop_fault(shapes[ring.type if layer == "tap" else layer], ring, layer, dbu)
            if fault:
                faults.append(f"{label(ring)} in the block: {fault}")

        inner, outer = to_box(ring.inner, dbu), to_box(ring.outer, dbu)
        count = sum(1 for box in boxes if box.inside(inner))
        across = [box for box in boxes if box.overlaps(outer) and not box.inside(inner)]
        if across:
            faults.append(f"{label(ring)}: {len(across)} gates lie across the ring, the first at "
                          f"{um(across[0], dbu)} um")
        if count != wanted:
            centre = inner.center()
            faults.append(f"{label(ring)}: the hole at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um holds "
                          f"{count} gates where the ring guards {wanted}")
        held.setdefault(ring.type, []).append(count)
    counts = [f"{len(held[kind])} {kind} around {'+'.join(map(str, held[kind]))} gates"
              for kind in TYPES if kind in held]
    return faults, counts


def judge(name, gds, rings):
    faults = alone(rings)
    layout, cell = open_top(gds, name)
    more, counts = in_block(layout, cell, rings)
    faults += more
    if faults:
        return failed("rings", name, faults)
    return f"PASS rings {name}: closed alone and in the block, " + ", ".join(counts)


def cell_line(root, out, name, entry):
    rings = named(root, name, entry)
    if not rings:
        return f"SKIP rings {name}: no guard ring named"
    return judge(name, out / "gds" / f"{name}.gds", rings)


def run(root, out):
    lines = []
    for name, entry, error in described(root):
        if error:
            lines.append(f"FAIL rings {name}: {error}")
        else:
            lines.append(guarded("rings", name, cell_line, root, out, name, entry))
    if not lines:
        lines.append("FAIL rings: no cell is described")
    return lines

# ---------------------------------------------------------------------------
# mirror.py  a primitive sample beside its mirror image
# ---------------------------------------------------------------------------

from dataclasses import replace

from wicklay import description
from wicklay.canvas import Canvas
from wicklay.cells import array
from wicklay.description import DescriptionError, allow, require, tap_distance
from wicklay.primitives import ring

AXES = ("x", "y")
KEYS = ["cell", "generator", "row", "tap_distance", "sample", "axis", "common"]


def read(entry):
    where = entry.get("cell", "mirror")
    allow(entry, KEYS, where)
    require(entry, ["sample", "axis", "tap_distance"], where)
    tap_distance(entry, where)
    sample, axis = sample_and_axis(entry, where)
    common = entry.get("common", [])
    if not isinstance(common, list) or not all(isinstance(net, str) for net in common):
        raise DescriptionError(f"{where}.common: must list net names")
    if axis == "x" and common:
        raise DescriptionError(f"{where}.common: every bus runs across the cell, so in x all nets are common")
    return sample, axis, common


def sample_and_axis(entry, where):
    sample, axis = entry.get("sample"), entry.get("axis")
    if not isinstance(sample, str):
        raise DescriptionError(f"{where}.sample: must name a cell")
    if axis not in AXES:
        raise DescriptionError(f"{where}.axis: {axis!r} is not one of {', '.join(AXES)}")
    return sample, axis


def name(net, copy, axis, common):
    """Net of one copy: in x every bus joins its mirror image, in y only
    the nets that the two copies share across the seam do."""
    if axis == "x" or net in common:
        return net
    return f"{net}{copy}"


def copies(axis, size):
    """(x, y, mirror_x, mirror_y) of the sample and of its image."""
    width, height = size
    if axis == "x":
        return [(0.0, 0.0, False, False), (2 * width, 0.0, True, False)]
    return [(0.0, 0.0, False, False), (0.0, 2 * height, False, True)]


def outline(axis, size):
    width, height = size
    return (2 * width, height) if axis == "x" else (width, 2 * height)


def moved(box, copy):
    """A box (um) of the sample as it lies in one copy."""
    x, y, mirror_x, mirror_y = copy
    x0, y0, x1, y1 = box
    if mirror_x:
        x0, x1 = -x1, -x0
    if mirror_y:
        y0, y1 = -y1, -y0
    return (round(x + x0, 6), round(y + y0, 6), round(x + x1, 6), round(y + y1, 6))


def built(entry, root, seen=()):
    """(cell size, [ring]) of any cell, in its own um, as its generator places every guard ring.

    A mirror holds each ring of its sample twice, numbered by copy. A cell
    without a ring gives (None, []).
    """
    kind = entry.get("generator")
    where = entry.get("cell", "mirror")
    if kind == "ring":
        return ring.built(entry)
    if kind == "array":
        return array.built(entry, root)
    if kind != "mirror":
        return None, []

    # Only the sample and axis are read, so that the rings of a description
    # that lacks its other keys are still placed
    sample, axis = sample_and_axis(entry, where)
    if sample == where or sample in seen:
        raise DescriptionError(f"{where}: the samples loop back to {sample}")
    size, rings = built(description.load(root / "cells" / f"{sample}.yaml"), root, (*seen, where))
    if not rings:
        return None, []
    placed = []
    for index, copy in enumerate(copies(axis, size)):
        for made in rings:
            placed.append(replace(made, inner=moved(made.inner, copy), outer=moved(made.outer, copy),
                                  copy=f"{index}.{made.copy}" if made.copy else str(index)))
    return outline(axis, size), placed


# Generators of the samples that a mirror places, and the nets that two
# copies stacked in y share through the substrate, the well or the ring's seam
SAMPLES = ("mos", "pair", "strap", "ring", "chain")
BODY = ["B"]


def joined(entry, root):
    """Refuse a sample or a common list that the two copies cannot share."""
    sample, axis, common = read(entry)
    where = entry.get("cell", "mirror")
    kind = description.load(root / "cells" / f"{sample}.yaml").get("generator")
    if kind not in SAMPLES:
        raise DescriptionError(f"{where}.sample: a mirror places a primitive sample "
                               f"({', '.join(SAMPLES)}), not a {kind} cell")
    if axis != "y":
        return
    if kind == "strap":
        raise DescriptionError(f"{where}.axis: the supplies of a strap and of its image in y meet only "
                               "through the well or substrate, not in metal, so a strap is mirrored in x alone")
    if common != BODY:
        raise DescriptionError(f"{where}.common: must be [B], because the two bodies meet in the substrate, "
                               f"the well or the shared ring side, and no other net is joined at the seam; "
                               f"found {common}")


def draw(entry, root, layout=None, generate=None):
    sample, axis, common = read(entry)
    joined(entry, root)
    canvas = Canvas(entry["cell"], layout)
    _, child = generate(sample, root, canvas.layout)
    height = child.size[1]
    for x, y, mirror_x, mirror_y in copies(axis, child.size):
        canvas.place(child.cell, x, y, mirror_x=mirror_x, mirror_y=mirror_y)
    canvas.size = outline(axis, child.size)

    # Pins of the top cell over the sample's own
    for net, shapes in child.pins.items():
        for copy in (0, 1):
            if copy == 1 and name(net, 1, axis, common) == name(net, 0, axis, common):
                continue
            for layer, (x0, y0, x1, y1) in shapes:
                if copy == 1:
                    y0, y1 = 2 * height - y1, 2 * height - y0
                canvas.pin(layer, name(net, copy, axis, common), x0, y0, x1, y1)
    canvas.box("boundary", 0, 0, *canvas.size)
    return canvas


def netlist(entry, ports):
    """The block's schematic: two instances of the sample."""
    sample, axis, common = read(entry)
    outer = []
    for copy in (0, 1):
        for net in ports:
            if name(net, copy, axis, common) not in outer:
                outer.append(name(net, copy, axis, common))
    lines = [f"* {entry['cell']}  typed by wicklay.cells.mirror from cells/{entry['cell']}.yaml",
             f".subckt {entry['cell']} {' '.join(outer)}"]
    for copy in (0, 1):
        lines.append(f"X{copy} {' '.join(name(net, copy, axis, common) for net in ports)} {sample}")
    lines += [".ends", ""]
    return "\n".join(lines)

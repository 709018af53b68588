# ---------------------------------------------------------------------------
# mirror.py  a primitive sample beside its mirror image
# ---------------------------------------------------------------------------

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, require, tap_distance

AXES = ("x", "y")
KEYS = ["cell", "generator", "row", "tap_distance", "sample", "axis", "common"]


def read(entry):
    where = entry.get("cell", "mirror")
    allow(entry, KEYS, where)
    require(entry, ["sample", "axis", "tap_distance"], where)
    tap_distance(entry, where)
    if not isinstance(entry["sample"], str):
        raise DescriptionError(f"{where}.sample: must name a cell")
    if entry["axis"] not in AXES:
        raise DescriptionError(f"{where}.axis: {entry['axis']!r} is not one of {', '.join(AXES)}")
    common = entry.get("common", [])
    if not isinstance(common, list) or not all(isinstance(net, str) for net in common):
        raise DescriptionError(f"{where}.common: must list net names")
    if entry["axis"] == "x" and common:
        raise DescriptionError(f"{where}.common: every bus runs across the cell, so in x all nets are common")
    return entry["sample"], entry["axis"], common


def name(net, copy, axis, common):
    """Net of one copy: in x every bus joins its mirror image, in y only
    the nets that the two copies share across the seam do."""
    if axis == "x" or net in common:
        return net
    return f"{net}{copy}"


def draw(entry, root, layout=None, generate=None):
    sample, axis, common = read(entry)
    canvas = Canvas(entry["cell"], layout)
    _, child = generate(sample, root, canvas.layout)
    width, height = child.size
    canvas.place(child.cell, 0, 0)
    if axis == "x":
        canvas.place(child.cell, 2 * width, 0, mirror_x=True)
        canvas.size = (2 * width, height)
    else:
        canvas.place(child.cell, 0, 2 * height, mirror_y=True)
        canvas.size = (width, 2 * height)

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

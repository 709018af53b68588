# ---------------------------------------------------------------------------
# assisted.py  array on its own cell supply with the write assist
# ---------------------------------------------------------------------------

from wicklay import description
from wicklay.canvas import Canvas
from wicklay.cells import array, assist
from wicklay.description import DescriptionError, allow, require, tap_distance
from wicklay.primitives import route
from wicklay.views import spice

KEYS = ["cell", "generator", "row", "tap_distance", "array", "assist"]
PITCH = route.PITCH
# Nets that the block joins between the array and the assist
JOINED = {"VDDC": "VDDC", "VSS": "VSS"}


def read(entry, root):
    where = entry.get("cell", "assisted")
    allow(entry, KEYS, where)
    require(entry, ["array", "assist", "tap_distance"], where)
    tap_distance(entry, where)
    for key, kind in (("array", "array"), ("assist", "assist")):
        if not isinstance(entry[key], str):
            raise DescriptionError(f"{where}.{key}: must name a cell")
        found = description.load(root / "cells" / f"{entry[key]}.yaml").get("generator")
        if found != kind:
            raise DescriptionError(f"{where}.{key}: {entry[key]} is drawn by the {found} generator, not by {kind}")
    return entry["array"], entry["assist"]


def array_ports(name, root):
    words, bits, *_ = array.read(description.load(root / "cells" / f"{name}.yaml"), root)
    return [JOINED.get(net, net) for net in array.ports(words, bits)]


def ports(entry, root):
    array_name, _ = read(entry, root)
    return block_ports(array_ports(array_name, root))


def block_ports(nets):
    """The array's nets, then the assist's that the array does not carry."""
    return nets + [net for net in assist.PORTS if net not in JOINED.values()]


def draw(entry, root, layout=None, generate=None):
    array_name, assist_name = read(entry, root)
    canvas = Canvas(entry["cell"], layout)
    _, core = generate(array_name, root, canvas.layout)
    _, assist = generate(assist_name, root, canvas.layout)
    width, height = core.size

    # Two routing tracks between the array's top edge and the assist
    gap = 4 * PITCH
    lift = height + gap
    canvas.place(core.cell, 0, 0)
    canvas.place(assist.cell, 0, lift)

    # Array pins but the supplies
    for net, shapes in core.pins.items():
        if net in JOINED:
            continue
        for layer, (x0, y0, x1, y1) in shapes:
            canvas.pin(layer, net, x0, y0, x1, y1)

    # Assist pins
    for net, shapes in assist.pins.items():
        for layer, (x0, y0, x1, y1) in shapes:
            canvas.pin(layer, net, x0, y0 + lift, x1, y1 + lift)

    # Array supply pins to the assist's VDDC and VSS on two tracks
    for track, (net, joined) in enumerate(JOINED.items()):
        _, (ax0, _, ax1, ay1) = core.pins[net][0]
        _, (bx0, by0, bx1, _) = lowest(assist.pins[joined])
        level = height + (track + 1.5) * PITCH
        join(canvas, (ax0 + ax1) / 2, ay1, (bx0 + bx1) / 2, by0 + lift, level, joined)

    outline_width = max(width, assist.size[0])
    outline_height = lift + assist.size[1]
    canvas.box("boundary", 0, 0, outline_width, outline_height)
    canvas.size = (outline_width, outline_height)
    return canvas


def lowest(shapes):
    return min(shapes, key=lambda shape: shape[1][1])


def join(canvas, x_from, y_from, x_to, y_to, level, net):
    """Met2 up from one pin, met1 across at the level, met2 up to the other."""
    half = route.BUS
    # Wire ends pass the via by its half and the enclosure on two sides
    end = route.VIA_REACH
    canvas.box("met2", x_from - half, y_from - half, x_from + half, level + end, net)
    canvas.box("met2", x_to - half, level - end, x_to + half, y_to + half, net)
    canvas.box("met1", min(x_from, x_to) - end, level - half, max(x_from, x_to) + end, level + half, net)
    for x in (x_from, x_to):
        canvas.via(x, level)


def netlist(entry, root):
    """The block's schematic: the array on VDDC beside the assist."""
    array_name, assist_name = read(entry, root)
    nets = array_ports(array_name, root)
    return spice.subckt(entry, "wicklay.cells.assisted", block_ports(nets),
                        [f"Xarray {' '.join(nets)} {array_name}",
                         f"Xassist {' '.join(assist.PORTS)} {assist_name}"])

# ---------------------------------------------------------------------------
# array.py  bitcell array in a p-tap guard ring
# ---------------------------------------------------------------------------

from wicklay import description
from wicklay.canvas import Canvas
from wicklay.cells import bitcell, strap_tile
from wicklay.description import DescriptionError, allow, require, tap_distance, whole
from wicklay.primitives import ring, tiler
from wicklay.tech import sky130 as tech

KEYS = ["cell", "generator", "row", "tile", "strap", "tap_distance", "rows", "columns", "ring"]
RING_KEYS = ["type", "width", "contact_pitch"]
# The tile's port order, as its xschem schematic numbers its pins
TILE_PORTS = ("WBL", "RBL", "WWL", "RWL", "VDD", "VSS")
# The tiles' VDD is the array's own cell supply, so that the write assist
# outside the array can lower it while a write is on.
SUPPLY = "VDDC"


def read(entry, root):
    """(words, bits, tile entry, strap entry, tap distance, ring mapping) of an array.

    Words and bits come back as the tiler lays them on the tile's axes.
    """
    where = entry.get("cell", "array")
    allow(entry, KEYS, where)
    require(entry, ["tile", "strap", "rows", "columns", "tap_distance", "ring"], where)
    words, bits = tiler.axes(whole(entry["rows"], f"{where}.rows"), whole(entry["columns"], f"{where}.columns"))
    distance = tap_distance(entry, where)
    for key in ("tile", "strap"):
        if not isinstance(entry[key], str):
            raise DescriptionError(f"{where}.{key}: must name a cell")
    tile = description.load(root / "cells" / f"{entry['tile']}.yaml")
    strap = description.load(root / "cells" / f"{entry['strap']}.yaml")
    if tile["generator"] != "bitcell":
        raise DescriptionError(f"{where}.tile: {entry['tile']} is not a bitcell")
    if strap["generator"] != "strap_tile" or strap.get("tile") != entry["tile"]:
        raise DescriptionError(f"{where}.strap: {entry['strap']} is not the strap of {entry['tile']}")
    guard = entry["ring"]
    if not isinstance(guard, dict):
        raise DescriptionError(f"{where}.ring: must be a mapping of {', '.join(RING_KEYS)}")
    allow(guard, RING_KEYS, f"{where}.ring")
    require(guard, RING_KEYS, f"{where}.ring")
    if guard["type"] != "ptap":
        raise DescriptionError(f"{where}.ring.type: an array is ringed by a ptap, not {guard['type']!r}")
    return words, bits, tile, strap, distance, guard


def ports(words, bits):
    return ([f"WBL{bit}" for bit in range(bits)] + [f"RBL{bit}" for bit in range(bits)]
            + [f"WWL{word}" for word in range(words)] + [f"RWL{word}" for word in range(words)]
            + [SUPPLY, "VSS"])


def arrange(entry, root, canvas):
    """The tile, the strap and the plan, drawn into the canvas's layout."""
    words, bits, tile_entry, strap_entry, distance, guard = read(entry, root)
    tile = bitcell.draw(tile_entry, canvas.layout)
    strap = strap_tile.draw(strap_entry, root, canvas.layout)
    try:
        plan = tiler.plan(words, bits, tile, strap, distance, guard["width"])
    except DescriptionError as error:
        raise DescriptionError(f"{entry['cell']}: {error}") from None
    return tile, strap, plan, guard


def draw(entry, root, layout=None):
    canvas = Canvas(entry["cell"], layout)
    tile, strap, plan, _ = arrange(entry, root, canvas)
    tiler.place(canvas, plan, tile, strap)
    tiler.through_straps(canvas, plan, strap)
    tiler.word_line_pins(canvas, plan)
    tiler.bitline_pins(canvas, plan)
    tiler.supplies(canvas, plan, tile, strap, SUPPLY)
    _, (made,) = built(entry, root, plan)
    ring.placed(canvas, made, f"{entry['cell']}.ring")
    canvas.box("boundary", 0, 0, plan.width, plan.height)
    canvas.size = (plan.width, plan.height)
    # Met2 within a spacing of the ring belongs to pins alone
    left, bottom, right, top = plan.inner
    edge = tech.rule("m2.2")
    canvas.obstruction = (left + edge, bottom + edge, round(right - edge, 6), round(top - edge, 6))
    canvas.plan = plan
    return canvas


def built(entry, root, plan=None):
    """(block size, [ring]) of an array: the ring runs along the block outline."""
    if plan is None:
        _, _, plan, _ = arrange(entry, root, Canvas(entry["cell"]))
    guard = entry["ring"]
    made = ring.Ring(guard["type"], plan.ring, plan.inner, (0.0, 0.0, plan.width, plan.height),
                     guard["contact_pitch"], entry["cell"])
    return (plan.width, plan.height), [made]


def guarded_gates(entry, root):
    """Gates inside the ring: every device of the array."""
    _, _, plan, _ = arrange(entry, root, Canvas(entry["cell"]))
    strap = description.load(root / "cells" / f"{entry['strap']}.yaml")
    fingers = strap["decap"].get("fingers", 1)
    return plan.words * plan.bits * len(bitcell.ROLES) + len(plan.straps) * plan.bits * fingers


def netlist(entry, root):
    """The array's schematic, typed from the same words and bits as its layout."""
    _, _, plan, _ = arrange(entry, root, Canvas(entry["cell"]))
    words, bits = plan.words, plan.bits
    lines = [f"* {entry['cell']}  typed by wicklay.cells.array from cells/{entry['cell']}.yaml",
             f".subckt {entry['cell']} {' '.join(ports(words, bits))}"]
    for word in range(words):
        for bit in range(bits):
            nets = {"WBL": f"WBL{bit}", "RBL": f"RBL{bit}", "WWL": f"WWL{word}", "RWL": f"RWL{word}",
                    "VDD": SUPPLY, "VSS": "VSS"}
            lines.append(f"Xbit_{word}_{bit} {' '.join(nets[port] for port in TILE_PORTS)} {entry['tile']}")
    for index in range(len(plan.straps)):
        for bit in range(bits):
            lines.append(f"Xstrap_{index}_{bit} {SUPPLY} VSS {entry['strap']}")
    lines += [".ends", ""]
    return "\n".join(lines)

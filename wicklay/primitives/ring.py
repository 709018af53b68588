# ---------------------------------------------------------------------------
# ring.py  closed p-tap or n-tap guard ring
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, length, require, tap_distance
from wicklay.primitives import mos, route, strap
from wicklay.tech import sky130 as tech
from wicklay.views import spice

KEYS = ["type", "inner", "width", "contact_pitch"]
TYPES = strap.TYPES

CONTACT = tech.rule("licon.1")
HALF = CONTACT / 2
# Two abutted rings share a side, so a ring is at least as wide as the
# mcon pitch, to keep ct.2 between the contact rows of the two rings
LEAST_WIDTH = tech.snap(tech.rule("ct.1") + tech.rule("ct.2"))
LEAST_PITCH = tech.snap(tech.rule("ct.1") + tech.rule("ct.2"))
END = tech.rule("licon.7")


@dataclass
class Ring:
    type: str
    width: float
    inner: tuple
    outer: tuple
    pitch: float = None
    cell: str = ""
    copy: str = ""


def read(entry, where="ring"):
    if not isinstance(entry, dict):
        raise DescriptionError(f"{where}: a ring is a mapping of keys")
    allow(entry, KEYS, where)
    require(entry, KEYS, where)
    if entry["type"] not in TYPES:
        raise DescriptionError(f"{where}.type: {entry['type']!r} is not one of {', '.join(TYPES)}")
    inner = entry["inner"]
    if not isinstance(inner, list) or len(inner) != 2:
        raise DescriptionError(f"{where}.inner: must be [width, height] in um")
    size = [length(value, f"{where}.inner", tech.rule("difftap.1")) for value in inner]
    width = length(entry["width"], f"{where}.width", LEAST_WIDTH)
    pitch = length(entry["contact_pitch"], f"{where}.contact_pitch", LEAST_PITCH)
    return {"type": entry["type"], "inner": tuple(size), "width": width, "contact_pitch": pitch}


def draw(canvas, entry, x=0.0, y=0.0, where="ring"):
    """The ring around an inner box whose lower left corner is at (x, y)."""
    size = read(entry, where)
    width, pitch = size["width"], size["contact_pitch"]
    x0, y0 = x, y
    x1, y1 = tech.snap(x + size["inner"][0]), tech.snap(y + size["inner"][1])
    outer = (tech.snap(x0 - width), tech.snap(y0 - width), tech.snap(x1 + width), tech.snap(y1 + width))
    ring = Ring(size["type"], width, (x0, y0, x1, y1), outer)
    left, bottom, right, top = outer

    # Sides: bottom and top run the full outer width
    sides = [(left, bottom, right, y0), (left, y1, right, top), (left, y0, x0, y1), (x1, y0, right, y1)]
    for layer in ("tap", "li1", "met1"):
        for side in sides:
            canvas.box(layer, *side)

    # Implant both sides of the tap, and the n-well over the whole ring
    around = tech.rule("nsd.5a")
    implant = TYPES[size["type"]]["implant"]
    canvas.box(implant, left - around, bottom - around, right + around, y0 + around)
    canvas.box(implant, left - around, y1 - around, right + around, top + around)
    canvas.box(implant, left - around, y0 + around, x0 + around, y1 - around)
    canvas.box(implant, x1 - around, y0 + around, right + around, y1 - around)
    if size["type"] == "ntap":
        well = tech.rule("difftap.10")
        canvas.box("nwell", left - well, bottom - well, right + well, top + well)

    # Contacts on the centre line of each side; the upright sides start one
    # pitch from the corners, past the rows of the bottom and top
    middle = width / 2
    along = route.centred(left + END, right - END, pitch)
    for row in (bottom + middle, top - middle):
        for centre in along:
            canvas.licon(centre, tech.snap(row))
            canvas.mcon(centre, tech.snap(row))
    first, last = bottom + middle + pitch, top - middle - pitch
    if last >= first:
        for centre in route.centred(tech.snap(first - HALF), tech.snap(last + HALF), pitch):
            for column in (left + middle, right - middle):
                canvas.licon(tech.snap(column), centre)
                canvas.mcon(tech.snap(column), centre)
    return ring


def placed(canvas, ring, where="ring"):
    """Draw a built ring at its own boxes."""
    x0, y0, x1, y1 = ring.inner
    entry = {"type": ring.type, "inner": [tech.snap(x1 - x0), tech.snap(y1 - y0)],
             "width": ring.width, "contact_pitch": ring.pitch}
    return draw(canvas, entry, x0, y0, where)

# ---------------------------------------------------------------------------
# Ring of a ring cell
# ---------------------------------------------------------------------------


def built(entry, plan=None):
    """(cell size, [ring]) of a ring cell, in the cell's own um.

    The outline grows onto the routing pitch, past the inner size that the
    description asks for. The generator places its ring from this answer,
    and so do the checks.
    """
    where = entry.get("cell", "ring")
    size = read(entry.get("ring"), f"{where}.ring")
    if plan is None:
        plan = arranged(entry, Canvas(where))
    width = size["width"]
    right = max(plan.width, route.on_pitch(size["inner"][0] + 2 * width))
    top = max(plan.height, route.on_pitch(size["inner"][1] + 2 * width))
    inner = (width, width, tech.snap(right - width), tech.snap(top - width))
    made = Ring(size["type"], width, inner, (0.0, 0.0, right, top), size["contact_pitch"], where)
    return (right, top), [made]

# ---------------------------------------------------------------------------
# Sample: a device in its ring
# ---------------------------------------------------------------------------

SAMPLE_KEYS = ["cell", "generator", "row", "tap_distance", "ring", "device"]


def ports(entry):
    return ["D", "G", "S", "B"]


def netlist(entry):
    """The sample's schematic: the guarded device, with the ring as its body."""
    size = mos.read(entry["device"], f"{entry['cell']}.device")
    return spice.subckt(entry, "wicklay.primitives.ring", ports(entry), spice.fingers("M1", "D", "G", "S", "B", size))


def fits(size, device, where):
    """The described inner box must hold the device's own shapes, implant
    and gate contact included; it grows past that only for tracks and pitch."""
    trial = Canvas("trial")
    mos.draw(trial, device, 0.0, 0.0, f"{where}.device")
    left, bottom, right, top = route.extent(trial)
    need = (tech.snap(right - left), tech.snap(top - bottom))
    width, height = size["inner"]
    if width < need[0] - 1e-9 or height < need[1] - 1e-9:
        raise DescriptionError(f"{where}.ring.inner: {width:g} x {height:g} um is smaller than its device, "
                               f"{need[0]:g} x {need[1]:g} um")


def arranged(entry, canvas):
    """The device drawn into the canvas where its terminals reach their tracks."""
    where = entry.get("cell", "ring")
    allow(entry, SAMPLE_KEYS, where)
    require(entry, ["ring", "device", "tap_distance"], where)
    tap_distance(entry, where)
    size = read(entry["ring"], f"{where}.ring")
    device = mos.read(entry["device"], f"{where}.device")
    if device["type"] != TYPES[size["type"]]["device"]:
        raise DescriptionError(f"{where}: a {size['type']} ring guards an {TYPES[size['type']]['device']}, "
                               f"not a {device['type']}")
    if device["tap"]:
        raise DescriptionError(f"{where}.device: the ring is the body tap, so the device has none")
    if device["gate_contact"] != "top":
        raise DescriptionError(f"{where}.device: the gate contact of a guarded device is on top")
    fits(size, entry["device"], where)
    width = size["width"]
    clear = tech.rule("m1.2") + route.VIA_REACH
    frame = route.Frame(shapes=tech.snap(width + tech.rule("difftap.3") + tech.rule("nsd.5a")),
                        tracks=tech.snap(width + clear))

    def content(target, x, y):
        return mos.terminals(mos.draw(target, entry["device"], x, y, f"{where}.device"))

    return route.arrange(canvas, content, frame, extra=["B"])


def cell(entry, root=None, layout=None):
    where = entry.get("cell", "ring")
    canvas = Canvas(entry["cell"], layout)
    plan = arranged(entry, canvas)
    (plan.width, plan.height), (made,) = built(entry, plan)
    placed(canvas, made, f"{where}.ring")

    width = made.width
    row = plan.rows["B"]
    for x in (width / 2, plan.width - width / 2):
        plan.terminals.append(route.Terminal("B", tech.snap(x), row, row, "down", contacted=False))
    route.finish(canvas, plan)
    return canvas

# ---------------------------------------------------------------------------
# mos.py  MOS device primitive
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, device, require, tap_distance, whole
from wicklay.primitives import route
from wicklay.tech import sky130 as tech
from wicklay.views import spice

KEYS = ["type", "w", "l", "fingers", "gate_contact", "mirror", "tap"]
GATE_CONTACTS = ("top", "bottom", "none")

CONTACT = tech.rule("licon.1")
GATE_SPACE = tech.rule("licon.11")
ENCLOSURE = tech.rule("licon.5a")
ROW_ENCLOSURE = tech.rule("licon.5c")
CONTACT_PITCH = tech.rule("licon.1") + tech.rule("licon.2")


@dataclass
class Device:
    """A drawn device. Lengths in um, relative to the cell origin."""
    type: str
    w: float
    l: float
    fingers: int
    diffusion: tuple = ()
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    contact_rows: list = field(default_factory=list)
    gate_contact: tuple = None
    tap: tuple = None


def read(entry, where="mos"):
    if not isinstance(entry, dict):
        raise DescriptionError(f"{where}: a device is a mapping of keys")
    allow(entry, KEYS, where)
    size = device(entry, where, extra=KEYS[3:])
    fingers = whole(entry.get("fingers", 1), f"{where}.fingers")
    contact = entry.get("gate_contact", "top")
    if contact not in GATE_CONTACTS:
        raise DescriptionError(f"{where}.gate_contact: {contact!r} is not one of {', '.join(GATE_CONTACTS)}")
    mirror = entry.get("mirror", False)
    if not isinstance(mirror, bool):
        raise DescriptionError(f"{where}.mirror: {mirror!r} is not true or false")
    tap = entry.get("tap", False)
    if not isinstance(tap, bool):
        raise DescriptionError(f"{where}.tap: {tap!r} is not true or false")
    return {**size, "fingers": fingers, "gate_contact": contact, "mirror": mirror, "tap": tap}


def contact_rows(bottom, top):
    """Contact centres that fit in a diffusion strip from bottom to top.

    Beside a gate a contact overlaps its diffusion by licon.11 alone in x,
    so it keeps licon.5c from the diffusion's ends in y. The rows also then
    end far enough down for li.3 to a gate contact above.
    """
    return route.centred(bottom + ROW_ENCLOSURE, top - ROW_ENCLOSURE, CONTACT_PITCH)


def length(size):
    """Diffusion length along x: end contacts and every finger."""
    finger_pitch = CONTACT + 2 * GATE_SPACE + size["l"]
    return ENCLOSURE + CONTACT + size.get("fingers", 1) * finger_pitch + ENCLOSURE


def draw(canvas, entry, x=0.0, y=0.0, where="mos", implant=True):
    """Draw one device with its gates along y, fingers along x, from (x, y).

    The diffusion's lower left corner is at (x, y). Source and drain columns
    alternate, the first being the source. mirror swaps the first and last
    columns (x flip about the device centre), so the drain comes first.
    """
    size = read(entry, where)
    half = CONTACT / 2
    finger_pitch = CONTACT + 2 * GATE_SPACE + size["l"]
    bottom, top = y, tech.snap(y + size["w"])
    right = tech.snap(x + length(size))
    shape = Device(size["type"], size["w"], size["l"], size["fingers"])
    shape.diffusion = (x, bottom, right, top)
    canvas.box("diff", x, bottom, right, top)

    # Implant and well
    kind = tech.DEVICES[size["type"]]
    if implant:
        around = tech.rule("nsd.5a")
        canvas.box(kind["implant"], x - around, bottom - around, right + around, top + around)
    if kind["well"]:
        around = tech.rule("difftap.8")
        canvas.box(kind["well"], x - around, bottom - around, right + around, top + around)

    # Contact columns and gates
    shape.contact_rows = contact_rows(bottom, top)
    for index in range(size["fingers"] + 1):
        centre = tech.snap(x + ENCLOSURE + half + index * finger_pitch)
        shape.columns.append(centre)
        for row in shape.contact_rows:
            canvas.licon(centre, row)
        li_over = tech.rule("li.5")
        canvas.box("li1", centre - half, shape.contact_rows[0] - half - li_over,
                   centre + half, shape.contact_rows[-1] + half + li_over)
        if index < size["fingers"]:
            gate = tech.snap(centre + half + GATE_SPACE)
            shape.gates.append((gate, tech.snap(gate + size["l"])))
            canvas.box("poly", gate, bottom - tech.rule("poly.8"), gate + size["l"], top + tech.rule("poly.8"))
    if size["mirror"]:
        shape.columns.reverse()

    # Body tap beside the last column, across the full device width. A
    # mirrored device has its last column on the left.
    if size["tap"]:
        # licon.7 across the strip, because the contact rows come within
        # licon.5a of its ends
        tap_width = CONTACT + 2 * tech.rule("licon.7")
        if size["mirror"]:
            tap_right = tech.snap(x - tech.rule("difftap.3"))
            tap_left = tech.snap(tap_right - tap_width)
        else:
            tap_left = tech.snap(right + tech.rule("difftap.3"))
            tap_right = tech.snap(tap_left + tap_width)
        canvas.box("tap", tap_left, bottom, tap_right, top)
        body = "psdm" if size["type"] == "nfet" else "nsdm"
        if implant:
            around = tech.rule("nsd.5a")
            canvas.box(body, tap_left - around, bottom - around, tap_right + around, top + around)
        if kind["well"]:
            around = tech.rule("difftap.10")
            canvas.box(kind["well"], tap_left - around, bottom - around, tap_right + around, top + around)
        centre = tech.snap((tap_left + tap_right) / 2)
        for row in shape.contact_rows:
            canvas.licon(centre, row)
        canvas.box("li1", centre - half, shape.contact_rows[0] - half - tech.rule("li.5"),
                   centre + half, shape.contact_rows[-1] + half + tech.rule("li.5"))
        shape.tap = (tap_left, bottom, tap_right, top)

    # Gate contact beyond the diffusion, joined by a poly bar over every finger
    if size["gate_contact"] != "none":
        pad = CONTACT + 2 * tech.rule("licon.8")
        pad_high = CONTACT + 2 * tech.rule("licon.8a")
        upwards = size["gate_contact"] == "top"
        # A p-diffusion keeps licon.9 and its implant's enclosure from the contact
        space = tech.rule("licon.14") if size["type"] == "nfet" else tech.rule("licon.9") + tech.rule("nsd.5a")
        edge = top + space + half if upwards else bottom - space - half
        centre = tech.snap((shape.gates[0][0] + shape.gates[-1][1]) / 2)
        # The bar starts past poly.4 so that it never widens against the diffusion
        clear = tech.rule("licon.14") - tech.rule("licon.8a")
        near = top + clear if upwards else bottom - clear
        canvas.box("poly", min(shape.gates[0][0], centre - pad / 2), near,
                   max(shape.gates[-1][1], centre + pad / 2), edge + (1 if upwards else -1) * pad_high / 2)
        canvas.licon(centre, edge)
        npc = tech.rule("licon.15")
        canvas.box("npc", centre - half - npc, edge - half - npc, centre + half + npc, edge + half + npc)
        canvas.box("li1", centre - half - tech.rule("li.5"), edge - half, centre + half + tech.rule("li.5"), edge + half)
        shape.gate_contact = (centre, edge)
    return shape


# ---------------------------------------------------------------------------
# Sample block
# ---------------------------------------------------------------------------

SAMPLE_KEYS = ["cell", "generator", "row", "tap_distance", "device"]


def terminals(shape, side="down", names=("S", "D")):
    """Source and drain columns, body tap and gate contact of a drawn device.

    Columns alternate from the first, which is the source. The gate goes
    the other way from `side`.
    """
    low, high = shape.contact_rows[0], shape.contact_rows[-1]
    found = [route.column(names[index % 2], x, low, high, side) for index, x in enumerate(shape.columns)]
    if shape.tap:
        centre = tech.snap((shape.tap[0] + shape.tap[2]) / 2)
        found.append(route.column("B", centre, low, high, side))
    if shape.gate_contact:
        gate_x, gate_y = shape.gate_contact
        found.append(route.Terminal("G", gate_x, gate_y, gate_y, "up" if side == "down" else "down"))
    return found


def edges(canvas, shapes, width):
    """Implants of the outermost diffusion or tap out to the cell sides,
    so that a mirrored neighbour's implant merges with them."""
    around = tech.rule("nsd.5a")
    pieces = []
    for shape in shapes:
        _, bottom, _, top = shape.diffusion
        implant = tech.DEVICES[shape.type]["implant"]
        pieces.append((shape.diffusion[0], shape.diffusion[2], implant, bottom, top))
        if shape.tap:
            body = "psdm" if shape.type == "nfet" else "nsdm"
            pieces.append((shape.tap[0], shape.tap[2], body, bottom, top))
    pieces.sort()
    left, right = pieces[0], pieces[-1]
    canvas.box(left[2], 0, left[3] - around, left[0] - around, left[4] + around)
    canvas.box(right[2], right[1] + around, right[3] - around, width, right[4] + around)


def ports(entry):
    return ["D", "G", "S", "B"]


def netlist(entry):
    """The sample's schematic, typed from its description."""
    size = read(entry["device"], f"{entry['cell']}.device")
    return spice.subckt(entry, "wicklay.primitives.mos", ports(entry), spice.fingers("M1", "D", "G", "S", "B", size))


def cell(entry, root=None, layout=None):
    """A listed device: gate routed to the top, source, drain and body to
    the bottom, each on a met2 bus across the cell. A gate contact at the
    bottom is the same cell mirrored in y."""
    where = entry.get("cell", "mos")
    allow(entry, SAMPLE_KEYS, where)
    require(entry, ["device", "tap_distance"], where)
    tap_distance(entry, where)
    size = read(entry["device"], f"{where}.device")
    if size["gate_contact"] == "none":
        raise DescriptionError(f"{where}.device: a sample needs its gate contact to reach a pin")
    if not size["tap"]:
        raise DescriptionError(f"{where}.device.tap: a block holds its own body tap, so a sample needs tap: true")
    upright = {**entry["device"], "gate_contact": "top"}

    canvas = Canvas(entry["cell"], layout)
    holder = {}

    def content(target, x, y):
        shape = draw(target, upright, x, y, f"{where}.device")
        holder["shape"] = shape
        return terminals(shape)

    plan = route.arrange(canvas, content)
    edges(canvas, [holder["shape"]], plan.width)
    if size["type"] == "pfet":
        canvas.box("nwell", 0, 0, plan.width, plan.height)
    route.finish(canvas, plan)
    route.flip(canvas, y=size["gate_contact"] == "bottom")
    return canvas

# ---------------------------------------------------------------------------
# strap.py  n-tap or p-tap strip contacted to met1
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, length, require, tap_distance
from wicklay.primitives import mos, route
from wicklay.tech import sky130 as tech
from wicklay.views import spice

KEYS = ["type", "length", "contact_pitch"]
TYPES = {"ptap": {"implant": "psdm", "device": "nfet"},
         "ntap": {"implant": "nsdm", "device": "pfet"}}

CONTACT = tech.rule("licon.1")
HALF = CONTACT / 2
# Across the strip a contact needs licon.5a, along it licon.7
WIDTH = tech.snap(CONTACT + 2 * tech.rule("licon.5a"))
END = tech.rule("licon.7")
LEAST_PITCH = tech.snap(tech.rule("licon.1") + tech.rule("licon.2"))


@dataclass
class Strap:
    type: str
    box: tuple
    contacts: list
    mcons: list = None


def read(entry, where="strap"):
    if not isinstance(entry, dict):
        raise DescriptionError(f"{where}: a strap is a mapping of keys")
    allow(entry, KEYS, where)
    require(entry, KEYS, where)
    if entry["type"] not in TYPES:
        raise DescriptionError(f"{where}.type: {entry['type']!r} is not one of {', '.join(TYPES)}")
    return {"type": entry["type"],
            "length": length(entry["length"], f"{where}.length", tech.snap(CONTACT + 2 * END)),
            "contact_pitch": length(entry["contact_pitch"], f"{where}.contact_pitch", LEAST_PITCH)}


def draw(canvas, entry, x=0.0, y=0.0, where="strap", vertical=False, width=WIDTH,
         contacts=None, metal=True, implant=True):
    """The strip from (x, y) along x, or along y when vertical.

    contacts gives the contact centres along the strip in place of the
    pitch, for a tile whose rails fix them. Without metal the strip stops
    at li1.
    """
    size = read(entry, where)
    run = size["length"]
    if width < WIDTH - 1e-9:
        raise DescriptionError(f"{where}: a strip {width} um wide cannot hold a contact")
    start = y if vertical else x
    across = tech.snap((x if vertical else y) + width / 2)
    along = contacts or route.centred(tech.snap(start + END), tech.snap(start + run - END), size["contact_pitch"])

    def box(layer, low, high, half):
        if vertical:
            canvas.box(layer, across - half, low, across + half, high)
        else:
            canvas.box(layer, low, across - half, high, across + half)

    def point(position):
        return (across, position) if vertical else (position, across)

    box("tap", start, tech.snap(start + run), width / 2)
    if implant:
        around = tech.rule("nsd.5a")
        box(TYPES[size["type"]]["implant"], start - around, start + run + around, width / 2 + around)
    if size["type"] == "ntap" and implant:
        around = tech.rule("difftap.10")
        box("nwell", start - around, start + run + around, width / 2 + around)
    for position in along:
        canvas.licon(*point(position))
    li_over = tech.rule("li.5")
    box("li1", along[0] - HALF - li_over, along[-1] + HALF + li_over, HALF)
    strap = Strap(size["type"], (x, y, x + (width if vertical else run), y + (run if vertical else width)), along)
    if metal:
        strap.mcons = route.mcon_rows(along[0] - HALF, along[-1] + HALF)
        for position in strap.mcons:
            canvas.mcon(*point(position))
        box("met1", strap.mcons[0] - HALF - route.END, strap.mcons[-1] + HALF + route.END, route.STRIP)
    return strap


# ---------------------------------------------------------------------------
# Sample: a column strap beside a decap
# ---------------------------------------------------------------------------

SAMPLE_KEYS = ["cell", "generator", "row", "tap_distance", "strap", "decap"]
# Supply of the strap, and of the decap's gate, for each type
NETS = {"ptap": ("VSS", "VDD"), "ntap": ("VDD", "VSS")}


def ports(entry):
    return ["VDD", "VSS"]


def netlist(entry):
    """The sample's schematic: the decap's fingers, source, drain and body
    on the strap's supply and gate on the other."""
    where = entry["cell"]
    size = read(entry["strap"], f"{where}.strap")
    decap = mos.read(entry["decap"], f"{where}.decap")
    supply, gate = NETS[size["type"]]
    return spice.subckt(entry, "wicklay.primitives.strap", ports(entry),
                        spice.fingers("DECAP", supply, gate, supply, supply, decap))


def cell(entry, root=None, layout=None):
    """A column strap on the right of a decap whose source and drain are
    on the strap's supply and whose gate is on the other."""
    where = entry.get("cell", "strap")
    allow(entry, SAMPLE_KEYS, where)
    require(entry, ["strap", "decap", "tap_distance"], where)
    tap_distance(entry, where)
    size = read(entry["strap"], f"{where}.strap")
    decap = mos.read(entry["decap"], f"{where}.decap")
    if decap["type"] != TYPES[size["type"]]["device"] or decap["tap"] or decap["gate_contact"] != "top":
        raise DescriptionError(f"{where}.decap: the decap of a {size['type']} strap is a "
                               f"{TYPES[size['type']]['device']} with no tap of its own and its gate contact on top")
    supply, gate = NETS[size["type"]]

    canvas = Canvas(entry["cell"], layout)
    holder = {}

    def content(target, x, y):
        shape = mos.draw(target, entry["decap"], x, y, f"{where}.decap")
        holder["shape"] = shape
        found = mos.terminals(shape, names=(supply, supply))
        found[-1].net = gate
        # Strip centred on the decap's height, past its diffusion by difftap.3
        _, bottom, right, top = shape.diffusion
        start = tech.snap((bottom + top) / 2 - size["length"] / 2)
        strip = draw(target, entry["strap"], tech.snap(right + tech.rule("difftap.3")), start,
                     f"{where}.strap", vertical=True)
        holder["strip"] = strip
        centre = tech.snap((strip.box[0] + strip.box[2]) / 2)
        found.append(route.Terminal(supply, centre, strip.mcons[0], strip.mcons[-1], "down", contacted=False))
        return found

    plan = route.arrange(canvas, content)
    shape, strip = holder["shape"], holder["strip"]
    around = tech.rule("nsd.5a")
    implant = TYPES[size["type"]]["implant"]
    _, bottom, _, top = shape.diffusion
    canvas.box(tech.DEVICES[shape.type]["implant"], 0, bottom - around, shape.diffusion[0] - around, top + around)
    canvas.box(implant, strip.box[2] + around, strip.box[1] - around, plan.width, strip.box[3] + around)
    if size["type"] == "ntap":
        canvas.box("nwell", 0, 0, plan.width, plan.height)
    route.finish(canvas, plan)
    return canvas

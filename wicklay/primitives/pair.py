# ---------------------------------------------------------------------------
# pair.py  a device and its mirror image sharing one terminal
# ---------------------------------------------------------------------------

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, require, tap_distance
from wicklay.primitives import mos, route
from wicklay.tech import sky130 as tech
from wicklay.views import spice

KEYS = mos.KEYS + ["shared"]
SHARED = ("source", "drain")
SAMPLE_KEYS = ["cell", "generator", "row", "tap_distance", "device"]

CONTACT = tech.rule("licon.1")


def read(entry, where="pair"):
    if not isinstance(entry, dict):
        raise DescriptionError(f"{where}: a pair is a mapping of keys")
    allow(entry, KEYS, where)
    shared = entry.get("shared", "source")
    if shared not in SHARED:
        raise DescriptionError(f"{where}.shared: {shared!r} is not one of {', '.join(SHARED)}")
    size = mos.read({key: value for key, value in entry.items() if key != "shared"}, where)
    if size["gate_contact"] != "top":
        raise DescriptionError(f"{where}.gate_contact: the two gate contacts of a pair are on top")
    if shared == "drain" and size["fingers"] % 2 == 0:
        raise DescriptionError(f"{where}: {size['fingers']} fingers end in a source on both sides, "
                               "so only the source can be shared")

    # One finger leaves the two gate contacts one finger pitch apart
    pitch = CONTACT + 2 * tech.rule("licon.11") + size["l"]
    pad = CONTACT + 2 * tech.rule("licon.8")
    li_pad = CONTACT + 2 * tech.rule("li.5")
    if size["fingers"] == 1:
        overhang = max(0.0, (pad - size["l"]) / 2)
        if pitch - size["l"] - 2 * overhang < tech.rule("poly.2") - 1e-9 or pitch - li_pad < tech.rule("li.3") - 1e-9:
            raise DescriptionError(f"{where}: one finger of l {size['l']} um puts the two gate contacts "
                                   "closer than poly.2 or li.3; use two fingers or a longer gate")
    return {**size, "shared": shared}


def names(shared):
    """Net of the shared terminal, and of the other terminal of A and of B."""
    if shared == "source":
        return "S", "DA", "DB"
    return "D", "SA", "SB"


def draw(canvas, entry, x=0.0, y=0.0, where="pair"):
    """Device A from (x, y), then B from A's last column. Returns both
    drawn devices and their terminals."""
    size = read(entry, where)
    fingers = size["fingers"]
    common, other_a, other_b = names(size["shared"])
    device = {key: value for key, value in entry.items() if key not in ("shared", "mirror")}
    first = mos.draw(canvas, {**device, "tap": False}, x, y, f"{where}.A")
    start = tech.snap(first.columns[-1] - mos.ENCLOSURE - CONTACT / 2)
    second = mos.draw(canvas, device, start, y, f"{where}.B")

    # Nets by position: A ends in the shared column, which B starts with
    low, high = first.contact_rows[0], first.contact_rows[-1]
    found = []
    for index, column in enumerate(first.columns):
        net = common if (fingers - index) % 2 == 0 else other_a
        found.append(route.column(net, column, low, high, "down"))
    for index, column in enumerate(second.columns[1:], start=1):
        net = common if index % 2 == 0 else other_b
        found.append(route.column(net, column, low, high, "down"))
    for shape, gate in ((first, "GA"), (second, "GB")):
        gate_x, gate_y = shape.gate_contact
        found.append(route.Terminal(gate, gate_x, gate_y, gate_y, "up"))
    if second.tap:
        centre = tech.snap((second.tap[0] + second.tap[2]) / 2)
        found.append(route.column("B", centre, low, high, "down"))

    # Poly contact implants of the two gates merge when closer than npc.2
    gap = second.gate_contact[0] - first.gate_contact[0] - CONTACT - 2 * tech.rule("licon.15")
    if gap < tech.rule("npc.2"):
        reach = CONTACT / 2 + tech.rule("licon.15")
        gate_y = first.gate_contact[1]
        canvas.box("npc", first.gate_contact[0], gate_y - reach, second.gate_contact[0], gate_y + reach)
    return first, second, found


def ports(entry):
    common, other_a, other_b = names(entry.get("device", {}).get("shared", "source"))
    return [other_a, "GA", other_b, "GB", common, "B"]


def netlist(entry):
    """The sample's schematic: every finger of A, then of B, drain first."""
    size = read(entry["device"], f"{entry['cell']}.device")
    common, other_a, other_b = names(size["shared"])
    lines = []
    for device, other, gate in (("MA", other_a, "GA"), ("MB", other_b, "GB")):
        drain, source = (common, other) if size["shared"] == "drain" else (other, common)
        lines += spice.fingers(device, drain, gate, source, "B", size)
    return spice.subckt(entry, "wicklay.primitives.pair", ports(entry), lines)


def cell(entry, root=None, layout=None):
    where = entry.get("cell", "pair")
    allow(entry, SAMPLE_KEYS, where)
    require(entry, ["device", "tap_distance"], where)
    tap_distance(entry, where)
    size = read(entry["device"], f"{where}.device")
    if not size["tap"]:
        raise DescriptionError(f"{where}.device.tap: a block holds its own body tap, so a sample needs tap: true")

    canvas = Canvas(entry["cell"], layout)
    holder = {}

    def content(target, x, y):
        first, second, found = draw(target, entry["device"], x, y, f"{where}.device")
        holder["devices"] = (first, second)
        return found

    plan = route.arrange(canvas, content)
    first, second = holder["devices"]
    mos.edges(canvas, [first, second], plan.width)
    if size["type"] == "pfet":
        canvas.box("nwell", 0, 0, plan.width, plan.height)
    route.finish(canvas, plan)
    route.flip(canvas, x=size["mirror"])
    return canvas

# ---------------------------------------------------------------------------
# precharge.py  read bitline precharge pfet
# ---------------------------------------------------------------------------

from dataclasses import replace

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, require, tap_distance
from wicklay.primitives import mos, route

KEYS  = ["cell", "generator", "row", "tap_distance", "device"]
PORTS = ["RBL", "PRE_N", "VDD"]

# Terminals of the mos primitive onto the cell's nets
NETS = {"S": "VDD", "D": "RBL", "B": "VDD", "G": "PRE_N"}


def read(entry):
    where = entry.get("cell", "precharge")
    allow(entry, KEYS, where)
    require(entry, ["device", "tap_distance"], where)
    tap_distance(entry, where)
    size = mos.read(entry["device"], f"{where}.device")
    if size["type"] != "pfet":
        raise DescriptionError(f"{where}.device.type: the precharge pulls RBL up, so it is a pfet, not {size['type']}")
    if not size["tap"]:
        raise DescriptionError(f"{where}.device.tap: the block holds its own n-well tap, so it needs tap: true")
    if size["gate_contact"] != "top" or size["mirror"]:
        raise DescriptionError(f"{where}.device: the gate contact is drawn on top and the device unmirrored, "
                               f"so gate_contact and mirror are not set")
    return size


def ports(entry):
    return list(PORTS)


def cell(entry, root=None, layout=None):
    """The pfet with its gate routed up to PRE_N and its drain, source and
    tap down to RBL and VDD, each on a met2 bus across the cell."""
    read(entry)
    where = entry["cell"]
    canvas = Canvas(where, layout)
    holder = {}

    def content(target, x, y):
        shape = mos.draw(target, entry["device"], x, y, f"{where}.device")
        holder["shape"] = shape
        return [replace(terminal, net=NETS[terminal.net]) for terminal in mos.terminals(shape)]

    plan = route.arrange(canvas, content)
    mos.edges(canvas, [holder["shape"]], plan.width)
    canvas.box("nwell", 0, 0, plan.width, plan.height)

    # The abstract's pins are the bus ends on the left edge, as in the chains
    route.finish(canvas, plan, pins={net: route.track(0) for net in plan.rows})
    canvas.obstruction = (route.PITCH, 0, plan.width, plan.height)
    return canvas

# ---------------------------------------------------------------------------
# route.py  terminals of a primitive onto met2 grid buses
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as db

from wicklay.canvas import Canvas, nm
from wicklay.tech import sky130 as tech

PITCH = tech.ROUTING_PITCH
OFFSET = tech.ROUTING_OFFSET

CONTACT = tech.rule("ct.1")
HALF = CONTACT / 2
MCON_PITCH = tech.rule("ct.1") + tech.rule("ct.2")
# Met1 strip over mcon and via: m1.5 on both long sides, so that the
# short ends need only m1.4
STRIP = tech.snap(CONTACT / 2 + tech.rule("m1.5"))
END = tech.rule("m1.4")
# Via pad along a strip and the half height of a bus
VIA_REACH = tech.rule("via.1a") / 2 + tech.rule("via.5a")
BUS = tech.rule("via.1a") / 2 + tech.rule("m2.4")


def track(index):
    return round(OFFSET + index * PITCH, 6)


def first_track(least):
    """Index of the lowest track whose centre is at or above `least`."""
    return math.ceil(round((least - OFFSET) / PITCH, 6))


def on_pitch(value):
    """The least multiple of the routing pitch at or above `value`."""
    return round(math.ceil(round(value / PITCH, 6)) * PITCH, 6)


def centred(low, high, pitch):
    """Centres of contacts that fit from low to high at the pitch, centred.
    A licon and an mcon are the same 0.17 um square. Rounded first, because a row that fits exactly must not be lost to a
    float floor."""
    count = max(1, int(round((high - low - CONTACT) / pitch, 6)) + 1)
    span = (count - 1) * pitch
    middle = (low + high) / 2
    return [tech.snap(middle - span / 2 + index * pitch) for index in range(count)]


def mcon_rows(low, high):
    """Mcon centres that fit in li1 from low to high."""
    return centred(low, high, MCON_PITCH)


@dataclass
class Terminal:
    """A met1 strip at x over mcons from low to high, routed up or down."""
    net: str
    x: float
    low: float
    high: float
    side: str
    contacted: bool = True

    @property
    def bottom(self):
        return tech.snap(self.low - HALF - END)

    @property
    def top(self):
        return tech.snap(self.high + HALF + END)


def column(net, x, low, high, side):
    """A terminal over an li1 column whose contacts span low to high."""
    rows = mcon_rows(low - HALF, high + HALF)
    return Terminal(net, x, rows[0], rows[-1], side)


def nets(terminals, side):
    order = []
    for terminal in terminals:
        if terminal.side == side and terminal.net not in order:
            order.append(terminal.net)
    return order


def draw(canvas, terminals, rows, width, pins):
    """Mcons, met1 strips down or up to each net's track, vias, and one
    met2 bus a net across the whole width with its pin on the grid.

    rows maps a net to its track centre and pins a net to the pin's x.
    """
    for terminal in terminals:
        if terminal.contacted:
            for y in mcon_rows(terminal.low - HALF, terminal.high + HALF):
                canvas.mcon(terminal.x, y)
        row = rows[terminal.net]
        low = min(terminal.bottom, row - VIA_REACH)
        high = max(terminal.top, row + VIA_REACH)
        canvas.box("met1", terminal.x - STRIP, low, terminal.x + STRIP, high)
        canvas.via(terminal.x, row)
    for net, row in rows.items():
        canvas.box("met2", 0, row - BUS, width, row + BUS, net)
        x = pins[net]
        canvas.pin("met2", net, x - BUS, row - BUS, x + BUS, row + BUS)


# ---------------------------------------------------------------------------
# Placement on the grid
# ---------------------------------------------------------------------------

# Layers whose shapes must keep the frame's margin from the cell sides
DEVICE_LAYERS = ("diff", "tap", "poly", "npc", "nsdm", "psdm", "licon", "li1")


@dataclass
class Frame:
    """Keep-outs from the cell sides: device shapes, and track centres."""
    shapes: float
    tracks: float


PLAIN = Frame(shapes=0.2, tracks=OFFSET)


@dataclass
class Plan:
    terminals: list
    rows: dict
    width: float
    height: float


def extent(canvas):
    boxes = [canvas.region(layer).bbox() for layer in DEVICE_LAYERS]
    boxes = [box for box in boxes if not box.empty()]
    dbu = canvas.layout.dbu
    return (min(box.left for box in boxes) * dbu, min(box.bottom for box in boxes) * dbu,
            max(box.right for box in boxes) * dbu, max(box.top for box in boxes) * dbu)


def arrange(canvas, content, frame=PLAIN, extra=()):
    """Draw content(canvas, x, y) where its terminals reach their tracks.

    The content returns its terminals. Nets routed down take the lowest
    tracks, then the nets in `extra`, which have no terminal of the
    content. Nets routed up take the tracks above the lowest up strip.
    """
    trial = Canvas("trial")
    terminals = content(trial, 0.0, 0.0)
    left, bottom, _, _ = extent(trial)
    down = nets(terminals, "down") + list(extra)
    up = nets(terminals, "up")
    first = first_track(frame.tracks)
    columns_top = min(t.top for t in terminals if t.side == "down")
    need = track(first + len(down) - 1) + VIA_REACH - columns_top
    x = tech.snap(frame.shapes - left, up=True)
    y = tech.snap(max(frame.shapes - bottom, need), up=True)

    terminals = content(canvas, x, y)
    _, _, right, top = extent(canvas)
    rows = {net: track(first + index) for index, net in enumerate(down)}
    highest = track(first + len(down) - 1)
    if up:
        lowest = first_track(min(t.bottom for t in terminals if t.side == "up") + VIA_REACH)
        rows.update({net: track(lowest + index) for index, net in enumerate(up)})
        highest = track(lowest + len(up) - 1)
    width = on_pitch(right + frame.shapes)
    height = on_pitch(max(top + frame.shapes, highest + frame.tracks))
    return Plan(terminals, rows, width, height)


def finish(canvas, plan, pins=None):
    """Route the plan, with every pin on the grid track nearest the middle."""
    middle = track(max(0, int((plan.width / 2 - OFFSET) // PITCH)))
    chosen = {net: middle for net in plan.rows}
    chosen.update(pins or {})
    draw(canvas, plan.terminals, plan.rows, plan.width, chosen)
    canvas.box("boundary", 0, 0, plan.width, plan.height)
    canvas.size = (plan.width, plan.height)


def flip(canvas, x=False, y=False):
    """Mirror a finished cell inside its own outline, which is on the
    routing pitch, so that every track and pin stays on the grid."""
    width, height = canvas.size
    if x:
        move = db.Trans(nm(width), 0) * db.Trans(db.Trans.M90)
    elif y:
        move = db.Trans(0, nm(height)) * db.Trans(db.Trans.M0)
    else:
        return

    def turn(box):
        x0, y0, x1, y1 = box
        if x:
            return (width - x1, y0, width - x0, y1)
        return (x0, height - y1, x1, height - y0)

    canvas.cell.transform(move)
    for table in (canvas.pins, canvas.nets):
        for net, shapes in table.items():
            table[net] = [(layer, turn(box)) for layer, box in shapes]

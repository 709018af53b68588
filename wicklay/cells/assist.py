# ---------------------------------------------------------------------------
# assist.py  write assist: cell supply headers and word-line boost
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, length, require, tap_distance, whole
from wicklay.primitives import mos, route, strap
from wicklay.tech import sky130 as tech

KEYS = ["cell", "generator", "row", "tap_distance", "devices"]
SIZE_KEYS = ["w", "l", "fingers"]

# Kind, drain, gate, source and body of each device, as in the schematic
DEVICES = {
    "PH1": ("pfet", "VDDC",  "WE",   "VDD",   "VDD"),
    "PH2": ("pfet", "VDDC",  "VSS",  "VDD",   "VDD"),
    "PL":  ("pfet", "DIV",   "VSS",  "VDDC",  "VDD"),
    "ND":  ("nfet", "DIV",   "WE",   "VSS",   "VSS"),
    "PR":  ("pfet", "VWL",   "PLATE", "VDD",  "VWL"),
    "CB":  ("nfet", "PLATE", "VWL",  "PLATE", "VSS"),
    "MP1": ("pfet", "BSTN",  "BST",  "VDD",   "VDD"),
    "MN1": ("nfet", "BSTN",  "BST",  "VSS",   "VSS"),
    "MP2": ("pfet", "PLATE", "BSTN", "VDD",   "VDD"),
    "MN2": ("nfet", "PLATE", "BSTN", "VSS",   "VSS"),
}
PORTS = ["VDD", "VDDC", "VSS", "WE", "BST", "VWL"]

# Rows from left to right, one list a well or substrate region, each led
# by its tap, named by kind and net. PR's well holds its own body, VWL.
UPPER = [["ntap:VDD", "PH2", "PL", "PH1", "MP1", "MP2"], ["ntap:VWL", "PR"]]
LOWER = [["ptap:VSS", "MN1", "ND", "MN2", "CB"]]

# Joins between channels, outside the rows, from the rows outwards
LEFT_JOINS = ["VSS"]
RIGHT_JOINS = ["VDDC", "BSTN", "PLATE", "DIV", "VWL"]

# Edge and channel of each pin. A bottom pin sits on the lowest track at
# the foot of its net's join, so that the array below reaches it on met2.
PINS = {"VDD": ("left", "upper"), "WE": ("left", "middle"), "BST": ("left", "middle"),
        "VWL": ("right", "middle"), "VDDC": ("bottom", "lower"), "VSS": ("bottom", "lower")}

PITCH = tech.ROUTING_PITCH
OFFSET = tech.ROUTING_OFFSET
FRAME = route.PLAIN.shapes
STRIP = route.STRIP
VIA_REACH = route.VIA_REACH
BUS = route.BUS
STRIP_PITCH = tech.snap(2 * STRIP + tech.rule("m1.2"))
SEGMENT_REACH = tech.snap(tech.rule("via.1a") / 2 + tech.rule("m2.5"))
DIFF_SPACE = tech.rule("difftap.3")
WELL_GAP = tech.snap(tech.rule("difftap.10") + tech.rule("nwell.2a") + tech.rule("difftap.8"))
GATE_SPACE = tech.rule("npc.2")
METAL_SPACE = tech.rule("m2.2")
IMPLANT = tech.rule("nsd.5a")
WELL = tech.rule("difftap.8")
WELL_WIDTH = tech.rule("nwell.1")
# Taps are placed this much short of the tap distance, because the well
# reaches past its diffusion and Magic's LU.2 wants strictly less
TAP_MARGIN = 0.5
LEFT_JOIN = route.track(1)


def read(entry):
    """Each device's size, checked, with its kind from the schematic."""
    where = entry.get("cell", "assist")
    allow(entry, KEYS, where)
    require(entry, ["devices", "tap_distance"], where)
    tap_distance(entry, where)
    devices = entry["devices"]
    if not isinstance(devices, dict):
        raise DescriptionError(f"{where}.devices: must map each device to its w, l and fingers")
    unknown = sorted(set(devices) - set(DEVICES), key=str)
    if unknown:
        raise DescriptionError(f"{where}.devices: unknown device {', '.join(map(str, unknown))} "
                               f"(known: {', '.join(DEVICES)})")
    require(devices, list(DEVICES), f"{where}.devices")
    sizes = {}
    for name, (kind, *_) in DEVICES.items():
        key = f"{where}.devices.{name}"
        size = devices[name]
        if not isinstance(size, dict):
            raise DescriptionError(f"{key}: a device is a mapping of w, l and fingers")
        allow(size, SIZE_KEYS, key)
        require(size, SIZE_KEYS, key)
        sizes[name] = {"type": kind,
                       "w": length(size["w"], f"{key}.w", tech.MIN_MODEL_W),
                       "l": length(size["l"], f"{key}.l", tech.MIN_MODEL_L),
                       "fingers": whole(size["fingers"], f"{key}.fingers")}
    return sizes


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------


@dataclass
class Placed:
    item: str
    x: float
    height: float
    group: int


def is_device(item):
    return item in DEVICES


def element_length(item, sizes):
    return mos.length(sizes[item]) if is_device(item) else strap.WIDTH


def gate_offset(item, sizes, upper):
    """x of a device's gate contact from its diffusion's left end."""
    trial = Canvas("trial")
    shape = mos.draw(trial, {**sizes[item], "gate_contact": "bottom" if upper else "top"}, 0.0, 0.0)
    return shape.gate_contact[0]


def clear(x, offset, gate, avoid):
    """The least x from `x` where the gate contact's strip clears every
    strip of another net."""
    moved = True
    while moved:
        moved = False
        for other, net in avoid:
            if net != gate and abs(x + offset - other) < STRIP_PITCH - 1e-9:
                x = tech.snap(other + STRIP_PITCH - offset, up=True)
                moved = True
    return x


def arrange_row(groups, sizes, upper, reach, where, avoid=()):
    """Elements from x = 0, difftap.3 apart and wells apart.

    Each group starts with its tap, and the tap is placed again before a
    device that would end farther than `reach` from the last one. A gate
    contact moves right until its met1 strip clears every strip in `avoid`
    of another net, given as (x, net).
    """
    placed, x = [], 0.0
    for index, group in enumerate(groups):
        if index:
            x = tech.snap(x - DIFF_SPACE + WELL_GAP)
        tallest = max(sizes[item]["w"] for item in group if is_device(item))
        tap, devices = group[0], group[1:]
        placed.append(Placed(tap, x, tallest, index))
        tapped = tech.snap(x + strap.WIDTH)
        x = tech.snap(tapped + DIFF_SPACE)
        for item in devices:
            offset = gate_offset(item, sizes, upper)
            start = x
            while True:
                x = clear(x, offset, DEVICES[item][2], avoid)
                if x + element_length(item, sizes) + WELL - tapped <= reach:
                    break
                if placed[-1].item == tap:
                    raise DescriptionError(f"{where}.devices.{item}: {sizes[item]['fingers']} fingers reach "
                                           f"farther than the tap distance from the tap beside them")
                placed.append(Placed(tap, start, tallest, index))
                tapped = tech.snap(start + strap.WIDTH)
                x = start = tech.snap(tapped + DIFF_SPACE)
            placed.append(Placed(item, x, sizes[item]["w"], index))
            x = tech.snap(x + element_length(item, sizes) + DIFF_SPACE)
    return placed


def draw_element(canvas, placed, sizes, x, y, upper, where):
    """(diffusion or tap box, terminals) of one element from (x, y)."""
    side = "up" if upper else "down"
    item = placed.item
    if is_device(item):
        _, drain, gate, source, _ = DEVICES[item]
        device = {**sizes[item], "gate_contact": "bottom" if upper else "top"}
        shape = mos.draw(canvas, device, x, y, f"{where}.devices.{item}")
        found = mos.terminals(shape, side, names=(source, drain))
        for terminal in found:
            if terminal.net == "G":
                terminal.net = gate
        return shape.diffusion, found
    kind, net = item.split(":")
    entry = {"type": kind, "length": placed.height, "contact_pitch": strap.LEAST_PITCH}
    strip = strap.draw(canvas, entry, x, y, f"{where}.{net}", vertical=True)
    centre = tech.snap((strip.box[0] + strip.box[2]) / 2)
    return strip.box, [route.Terminal(net, centre, strip.mcons[0], strip.mcons[-1], side, contacted=False)]


def draw_row(canvas, row, sizes, x0, level, upper, where):
    """Draw a row: an upper row stands on `level`, a lower row hangs from it."""
    found, groups = [], {}
    for placed in row:
        y = level if upper else tech.snap(level - placed.height)
        box, terminals = draw_element(canvas, placed, sizes, tech.snap(x0 + placed.x), y, upper, where)
        found += terminals
        groups.setdefault(placed.group, []).append((placed.item, box))

    for members in groups.values():
        # One implant over each run of devices between taps, so that none
        # is left in the gaps
        runs, run = [], []
        for item, box in members + [("tap", None)]:
            if is_device(item):
                run.append((item, box))
            elif run:
                runs.append(run)
                run = []
        for run in runs:
            implant = tech.DEVICES[sizes[run[0][0]]["type"]]["implant"]
            boxes = [box for _, box in run]
            canvas.box(implant, min(box[0] for box in boxes) - IMPLANT, min(box[1] for box in boxes) - IMPLANT,
                       max(box[2] for box in boxes) + IMPLANT, max(box[3] for box in boxes) + IMPLANT)

        # One n-well over the group, at least nwell.1 high
        if upper:
            boxes = [box for _, box in members]
            bottom = min(box[1] for box in boxes) - WELL
            top = max(max(box[3] for box in boxes) + WELL, bottom + WELL_WIDTH)
            canvas.box("nwell", min(box[0] for box in boxes) - WELL, bottom, max(box[2] for box in boxes) + WELL, top)
    return found

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------


@dataclass
class Segment:
    """A met2 bus of one net in one channel, over its vias and pin."""
    net: str
    channel: str
    points: list = field(default_factory=list)
    pin: float = None
    least: int = 0
    track: int = None

    @property
    def span(self):
        ends = [(x - SEGMENT_REACH, x + SEGMENT_REACH) for x in self.points]
        if self.pin is not None:
            ends.append((self.pin - BUS, self.pin + BUS))
        return tech.snap(min(low for low, _ in ends)), tech.snap(max(high for _, high in ends))


def channel(terminal, upper):
    if upper:
        return "upper" if terminal.side == "up" else "middle"
    return "lower" if terminal.side == "down" else "middle"


def free(taken, segment, track):
    low, high = segment.span
    return all(other.net == segment.net or high + METAL_SPACE <= other_low + 1e-9
               or other_high + METAL_SPACE <= low + 1e-9
               for other, (other_low, other_high) in taken.get(track, []))


def pack(segments):
    """Give each segment, in order, the lowest track from its least where
    no segment of another net comes within m2.2."""
    taken = {}
    for segment in segments:
        track = segment.least
        while not free(taken, segment, track):
            track += 1
        segment.track = track
        taken.setdefault(track, []).append((segment, segment.span))

# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------


@dataclass
class Floorplan:
    width: float
    height: float
    x0: float
    upper_level: float
    lower_level: float
    upper: list
    lower: list
    segments: list
    joins: dict


def extent(row, sizes, upper):
    """(device shape extent, terminals) of a row drawn at x = 0 on level 0."""
    trial = Canvas("trial")
    terminals = draw_row(trial, row, sizes, 0.0, 0.0, upper, "trial")
    return route.extent(trial), terminals


def plan(entry):
    """The sizes, and the rows, tracks and outline of the block."""
    where = entry.get("cell", "assist")
    sizes = read(entry)
    reach = tap_distance(entry, where) - TAP_MARGIN

    # Rows: the lower row's gates keep clear of the upper row's
    upper = arrange_row(UPPER, sizes, True, reach, where)
    upper_box, upper_terms = extent(upper, sizes, True)
    avoid = [(t.x, t.net) for t in upper_terms if t.side == "down"]
    lower = arrange_row(LOWER, sizes, False, reach, where, avoid)
    lower_box, lower_terms = extent(lower, sizes, False)

    # x: the left join, the rows, then the right joins and the right pins
    least_term = min(t.x for t in upper_terms + lower_terms)
    x0 = tech.snap(max(FRAME - min(upper_box[0], lower_box[0]), LEFT_JOIN + STRIP_PITCH - least_term), up=True)
    most_term = max(t.x for t in upper_terms + lower_terms) + x0
    first = route.first_track(max(most_term + STRIP_PITCH, x0 + max(upper_box[2], lower_box[2]) + FRAME))
    joins = {net: LEFT_JOIN for net in LEFT_JOINS}
    joins.update({net: route.track(first + index) for index, net in enumerate(RIGHT_JOINS)})
    width = route.on_pitch(route.track(first + len(RIGHT_JOINS)) + OFFSET)
    pin_x = {"left": OFFSET, "right": tech.snap(width - OFFSET)}

    # Segments of each net in each channel, with its join and pin
    segments = {}
    for terminals, upper_row in ((upper_terms, True), (lower_terms, False)):
        for t in terminals:
            key = (t.net, channel(t, upper_row))
            segments.setdefault(key, Segment(*key)).points.append(tech.snap(t.x + x0))
    for (net, name), segment in segments.items():
        if net in joins:
            segment.points.append(joins[net])
        edge, held = PINS.get(net, (None, None))
        if edge in pin_x and held == name:
            segment.pin = pin_x[edge]

    # Lower channel: track 0 holds the bottom pins alone
    stubs = [Segment(net, "pin", [joins[net]], pin=joins[net]) for net, (edge, _) in PINS.items() if edge == "bottom"]
    for stub in stubs:
        stub.track = 0
    lower_segments = [segment for segment in segments.values() if segment.channel == "lower"]
    ceiling = {}
    for t in lower_terms:
        if t.side == "down":
            ceiling[t.net] = min(ceiling.get(t.net, math.inf), t.top - VIA_REACH)
    for segment in lower_segments:
        segment.least = 1
    lower_segments.sort(key=lambda segment: (ceiling[segment.net], segment.span))
    pack(lower_segments)
    level = max(FRAME - lower_box[1], *(route.track(s.track) - ceiling[s.net] for s in lower_segments))
    lower_level = tech.snap(level, up=True)

    # Middle channel between the gate contacts of the two rows
    gate_low = max(t.bottom for t in lower_terms if t.side == "up")
    gate_high = min(t.top for t in upper_terms if t.side == "down")
    middle_least = route.first_track(lower_level + gate_low + VIA_REACH)
    middle_segments = sorted((s for s in segments.values() if s.channel == "middle"), key=lambda s: s.span)
    for segment in middle_segments:
        segment.least = middle_least
    pack(middle_segments)
    highest = max(route.track(s.track) for s in middle_segments)
    upper_level = tech.snap(max(highest + VIA_REACH - gate_high,
                                lower_level + lower_box[3] + GATE_SPACE - upper_box[1]), up=True)

    # Upper channel over the upper row
    upper_segments = [segment for segment in segments.values() if segment.channel == "upper"]
    floor = {}
    for t in upper_terms:
        if t.side == "up":
            floor[t.net] = max(floor.get(t.net, -math.inf), t.bottom + VIA_REACH)
    for segment in upper_segments:
        segment.least = route.first_track(upper_level + floor[segment.net])
    upper_segments.sort(key=lambda segment: (segment.least, segment.span))
    pack(upper_segments)
    top = max(route.track(s.track) for s in upper_segments)
    height = route.on_pitch(max(top + OFFSET, upper_level + upper_box[3] + FRAME))

    every = lower_segments + middle_segments + upper_segments + stubs
    return sizes, Floorplan(width, height, x0, upper_level, lower_level, upper, lower, every, joins)


def draw(entry, root=None, layout=None):
    where = entry.get("cell", "assist")
    sizes, made = plan(entry)
    canvas = Canvas(entry["cell"], layout)
    upper_terms = draw_row(canvas, made.upper, sizes, made.x0, made.upper_level, True, where)
    lower_terms = draw_row(canvas, made.lower, sizes, made.x0, made.lower_level, False, where)
    rows = {(s.net, s.channel): route.track(s.track) for s in made.segments}

    # Terminal strips down or up to their tracks
    gates = {}
    for terminals, upper in ((upper_terms, True), (lower_terms, False)):
        for t in terminals:
            name = channel(t, upper)
            row = rows[(t.net, name)]
            if t.contacted:
                for y in route.mcon_rows(t.low - route.HALF, t.high + route.HALF):
                    canvas.mcon(t.x, y)
            low = min(t.bottom, row - VIA_REACH)
            high = max(t.top, row + VIA_REACH)
            canvas.box("met1", t.x - STRIP, low, t.x + STRIP, high)
            if name == "middle":
                gates.setdefault(t.net, []).append(t.x)
            else:
                canvas.via(t.x, row)

    # Gate strips of one net closer than m1.2 meet over one via
    for net, xs in gates.items():
        xs = sorted(set(xs))
        row = rows[(net, "middle")]
        canvas.via(xs[0], row)
        for left, right in zip(xs, xs[1:]):
            if right - left < STRIP_PITCH - 1e-9:
                canvas.box("met1", left - STRIP, row - VIA_REACH, right + STRIP, row + VIA_REACH)
            else:
                canvas.via(right, row)

    # Joins across the rows
    for net, x in made.joins.items():
        levels = [route.track(s.track) for s in made.segments if s.net == net]
        canvas.box("met1", x - STRIP, min(levels) - VIA_REACH, x + STRIP, max(levels) + VIA_REACH)
        for y in levels:
            canvas.via(x, y)

    # Buses and pins
    for segment in made.segments:
        row = route.track(segment.track)
        low, high = segment.span
        canvas.box("met2", low, row - BUS, high, row + BUS, segment.net)
        if segment.pin is not None:
            canvas.pin("met2", segment.net, segment.pin - BUS, row - BUS, segment.pin + BUS, row + BUS)

    canvas.box("boundary", 0, 0, made.width, made.height)
    canvas.size = (made.width, made.height)
    # The met2 pins leave the abstract's obstruction on the left, right and bottom
    canvas.obstruction = (PITCH, PITCH, tech.snap(made.width - PITCH), made.height)
    return canvas

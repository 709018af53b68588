# ---------------------------------------------------------------------------
# tiler.py  words by bits of a tile, strapped, with grid pins
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from wicklay.description import DescriptionError
from wicklay.primitives import route
from wicklay.tech import sky130 as tech

PITCH = tech.ROUTING_PITCH
OFFSET = tech.ROUTING_OFFSET

# Via pads: half sizes on met1 and met2, across and along their wire
VIA = tech.rule("via.1a") / 2
ACROSS_1 = tech.snap(VIA + tech.rule("via.4a"))
ALONG_1 = tech.snap(VIA + tech.rule("via.5a"))
ACROSS_2 = tech.snap(VIA + tech.rule("m2.4"))
ALONG_2 = tech.snap(VIA + tech.rule("m2.5"))
VIA_PITCH = tech.snap(tech.rule("via.1a") + tech.rule("via.2"))

# Pin squares on the grid, and the met2 wire that leads to each
PIN = route.BUS
WIRE = PIN

# Clearances of the edge: metal from the ring, and the core from the ring
CLEAR = 0.30
MARGIN = 0.90
# Word-line jogs: the first level below the core, and the level pitch
LEVEL = 0.45
LEVEL_PITCH = PITCH
# Least met2 spacing that the jogs keep
SPACE_2 = tech.rule("m2.2")
# Wires that meet a strap's rail run this far into it, so that the two
# shapes overlap rather than only abut
INTO = 0.01


@dataclass
class Plan:
    """Every coordinate of the block, in um, the ring's outer corner at the origin."""
    words: int
    bits: int
    segments: list
    ring: float
    core_x: float = 0.0
    core_y: float = 0.0
    width: float = 0.0
    height: float = 0.0
    straps: list = field(default_factory=list)
    tiles: list = field(default_factory=list)
    word_lines: list = field(default_factory=list)
    bitlines: list = field(default_factory=list)
    levels: int = 0

    @property
    def inner(self):
        return (self.ring, self.ring, tech.snap(self.width - self.ring), tech.snap(self.height - self.ring))


@dataclass
class Line:
    """A word line or bitline: its net, its track centre and its pin on the grid."""
    net: str
    centre: float
    pin: float
    level: int = 0
    half: float = 0.0


# ---------------------------------------------------------------------------
# Words and bits on the tile axes
# ---------------------------------------------------------------------------


def axes(rows, columns):
    """(tile columns, tile rows) of an array of `rows` words by `columns` bits.

    The bitcell's bitlines run along its x and its word lines along its y,
    so a word is a column of tiles and a bit is a row of tiles. This is the
    one place where the memory's rows and columns meet the tile's axes.
    """
    return rows, columns


def words_between_straps(distance, tile_width, tile_height, tap_margin):
    """Most words between two straps that keep every well point within the distance of a tap.

    The taps of a strap leave tap_margin free at each side, and a
    p-diffusion point may lie up to half a tile height from its tap in y.
    The count is even, so that every strap faces the write side of a tile.
    """
    reach = distance ** 2 - (tile_height / 2) ** 2
    if reach <= 0:
        return 0
    gap = 2 * math.sqrt(reach) - 2 * tap_margin
    most = int(math.floor(gap / tile_width + 1e-9))
    return most - most % 2


def segments(words, most):
    """Word counts between successive straps."""
    if words % 2:
        raise DescriptionError(f"{words} words is odd; every strap must face the write side of a tile")
    if most < 2:
        raise DescriptionError("the tap distance leaves room for fewer than two words between straps")
    counts = []
    left = words
    while left > 0:
        counts.append(min(most, left))
        left -= counts[-1]
    return counts

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------


def grid_at_or_above(value):
    return round(OFFSET + PITCH * math.ceil(round((value - OFFSET) / PITCH, 6)), 6)


def grid_nearest(value):
    return round(OFFSET + PITCH * round((value - OFFSET) / PITCH), 6)


def vias(low, high):
    """Via centres along a met2 rail from low to high, centred."""
    count = max(1, int(math.floor(round((high - low - 2 * ALONG_2) / VIA_PITCH, 6))) + 1)
    middle = (low + high) / 2
    return [tech.snap(middle + (index - (count - 1) / 2) * VIA_PITCH) for index in range(count)]


def jog_end(centre, pin):
    """Right end of a word line's met2 jog from its via to its pin track."""
    return max(pin + WIRE, centre + ALONG_2)


def jog_levels(centres, pins):
    """Levels of the word-line jogs, 0 the lowest.

    Every line moves right to its pin track. A line whose left neighbour's
    jog would come within met2 spacing of its own via jogs one level higher,
    so that the neighbour's wire passes below it.
    """
    levels = []
    for index, centre in enumerate(centres):
        if index and centre - ALONG_2 - jog_end(centres[index - 1], pins[index - 1]) < SPACE_2 - 1e-9:
            levels.append(levels[-1] + 1)
        else:
            levels.append(0)
    return levels

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------


def plan(words, bits, tile, strap, distance, ring):
    """Place straps and tiles and route every line to its pin.

    words are tile columns and bits tile rows, as axes() gives them; tile
    and strap are finished canvases and ring is the guard ring's width.
    """
    width, height = tile.size
    strap_width = strap.size[0]
    taps = strap.region("tap").bbox().to_dtype(strap.layout.dbu)
    margin = min(taps.left, strap_width - taps.right)
    most = words_between_straps(distance, width, height, margin)
    p = Plan(words, bits, segments(words, most), ring)

    # Core, from the left strap's outer side
    x = 0.0
    for count in p.segments:
        p.straps.append((tech.snap(x), False))
        x += strap_width
        for _ in range(count):
            word = len(p.tiles)
            p.tiles.append((tech.snap(x), word % 2 == 1))
            x += width
    p.straps.append((tech.snap(x), True))
    core_width = tech.snap(x + strap_width)

    # Word lines, left to right, each moving right to the next grid track
    p.core_x = tech.snap(ring + MARGIN)
    lines = []
    (wwl,), (rwl,) = tile.pins["WWL"], tile.pins["RWL"]
    for word, (left, mirrored) in enumerate(p.tiles):
        for net, (_, (x0, _, x1, _)) in (("WWL", wwl), ("RWL", rwl)):
            middle = (x0 + x1) / 2
            centre = left + (width - middle if mirrored else middle)
            lines.append(Line(f"{net}{word}", tech.snap(p.core_x + centre), 0.0))
    lines.sort(key=lambda line: line.centre)
    for line in lines:
        line.pin = grid_at_or_above(line.centre)
    for line, level in zip(lines, jog_levels([line.centre for line in lines], [line.pin for line in lines])):
        line.level = level
    p.word_lines = lines
    p.levels = max(line.level for line in lines) + 1

    # Height: jogs below the core, the supply via above it
    below = LEVEL + (p.levels - 1) * LEVEL_PITCH + ALONG_1 + CLEAR
    p.core_y = tech.snap(ring + below)
    core_top = p.core_y + bits * height
    p.height = route.on_pitch(core_top + LEVEL + ALONG_1 + CLEAR + ring)
    p.width = route.on_pitch(p.core_x + core_width + MARGIN + ring)

    # Bitlines, each to the nearest grid track on the left edge
    (wbl,), (rbl,) = tile.pins["WBL"], tile.pins["RBL"]
    for bit in range(bits):
        for net, (_, (_, y0, _, y1)) in (("WBL", wbl), ("RBL", rbl)):
            middle = (y0 + y1) / 2
            centre = bit * height + (height - middle if bit % 2 else middle)
            centre = tech.snap(p.core_y + centre)
            p.bitlines.append(Line(f"{net}{bit}", centre, grid_nearest(centre), half=tech.snap((y1 - y0) / 2)))
    p.bitlines.sort(key=lambda line: line.centre)
    taken = [line.pin for line in p.bitlines]
    if len(set(taken)) != len(taken):
        raise DescriptionError("two bitlines would share one pin track")
    return p

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------


def place(canvas, p, tile, strap):
    """Straps and tiles, mirrored in y on odd tile rows."""
    width, height = tile.size
    strap_width = strap.size[0]
    for bit in range(p.bits):
        flip = bit % 2 == 1
        y = p.core_y + ((bit + 1) * height if flip else bit * height)
        for left, mirrored in p.straps:
            x = p.core_x + (left + strap_width if mirrored else left)
            canvas.place(strap.cell, x, y, mirror_x=mirrored, mirror_y=flip)
        for word in range(p.words):
            left, mirrored = p.tiles[word]
            x = p.core_x + (left + width if mirrored else left)
            canvas.place(tile.cell, x, y, mirror_x=mirrored, mirror_y=flip)


def through_straps(canvas, p, strap):
    """Bitlines across every strap but the right one, which ends the rows."""
    strap_width = strap.size[0]
    for line in p.bitlines:
        half = line.half
        for left, mirrored in p.straps:
            if mirrored:
                continue
            x0 = p.core_x + left
            canvas.box("met2", x0, line.centre - half, x0 + strap_width, line.centre + half, line.net)


def word_line_pins(canvas, p):
    """Each word line down to a via at its level, right to its track, and down to its pin."""
    for line in p.word_lines:
        y = tech.snap(p.core_y - LEVEL - (p.levels - 1 - line.level) * LEVEL_PITCH)
        x = line.centre
        canvas.box("met1", x - ACROSS_1, y - ALONG_1, x + ACROSS_1, p.core_y, line.net)
        canvas.via(x, y)
        canvas.box("met2", x - ALONG_2, y - ACROSS_2, jog_end(x, line.pin), y + ACROSS_2, line.net)
        canvas.box("met2", line.pin - WIRE, OFFSET - PIN, line.pin + WIRE, y + ACROSS_2, line.net)
        canvas.pin("met2", line.net, line.pin - PIN, OFFSET - PIN, line.pin + PIN, OFFSET + PIN)


def bitline_pins(canvas, p):
    """Each bitline track out over the ring to its pin square on the left edge."""
    first = p.core_x + p.straps[0][0]
    for line in p.bitlines:
        half = line.half
        canvas.box("met2", OFFSET - PIN, line.centre - half, first + INTO, line.centre + half, line.net)
        canvas.pin("met2", line.net, OFFSET - PIN, line.pin - PIN, OFFSET + PIN, line.pin + PIN)


def supplies(canvas, p, tile, strap, supply):
    """The straps' VDD rails on a supply bus beside the left straps, VSS bars joined to the ring."""
    width, height = tile.size
    strap_width = strap.size[0]
    bus = tech.snap(p.ring + CLEAR + ACROSS_1)
    first = p.core_x + p.straps[0][0]
    core_top = p.core_y + p.bits * height

    # Supply rails onto the bus
    (vdd,) = [box for layer, box in strap.pins["VDD"] if layer == "met2"]
    lowest = None
    for bit in range(p.bits):
        _, y0, _, y1 = vdd
        if bit % 2:
            y0, y1 = height - y1, height - y0
        y0, y1 = p.core_y + bit * height + y0, p.core_y + bit * height + y1
        lowest = y0 if lowest is None else min(lowest, y0)
        canvas.box("met2", bus - ACROSS_2, y0, first + INTO, y1, supply)
        for y in vias(y0, y1):
            canvas.via(bus, y)
    top = tech.snap(core_top + LEVEL)
    canvas.box("met1", bus - ACROSS_1, lowest, bus + ACROSS_1, top + ALONG_1, supply)

    # Supply pin on the top edge
    pin = grid_at_or_above(bus)
    canvas.via(bus, top)
    canvas.box("met2", bus - ALONG_2, top - ACROSS_2, max(pin + WIRE, bus + ALONG_2), top + ACROSS_2, supply)
    canvas.box("met2", pin - WIRE, top - ACROSS_2, pin + WIRE, p.height - OFFSET + PIN, supply)
    canvas.pin("met2", supply, pin - PIN, p.height - OFFSET - PIN, pin + PIN, p.height - OFFSET + PIN)

    # VSS bars of the end straps down and up onto the ring
    (bar,) = [box for layer, box in strap.nets["VSS"] if layer == "met1" and box[3] - box[1] >= height - 1e-6]
    for left, mirrored in (p.straps[0], p.straps[-1]):
        x0, _, x1, _ = bar
        if mirrored:
            x0, x1 = strap_width - x1, strap_width - x0
        x0, x1 = p.core_x + left + x0, p.core_x + left + x1
        canvas.box("met1", x0, p.ring / 2, x1, p.core_y, "VSS")
        canvas.box("met1", x0, core_top, x1, p.height - p.ring / 2, "VSS")

    # VSS pin on the ring's top side, over the right straps
    pin = grid_nearest(p.core_x + p.straps[-1][0] + strap_width / 2)
    y = p.height - OFFSET
    canvas.via(pin, y)
    canvas.box("met2", pin - ALONG_2, y - ACROSS_2, pin + ALONG_2, y + ACROSS_2, "VSS")
    canvas.pin("met2", "VSS", pin - PIN, y - PIN, pin + PIN, y + PIN)

# ---------------------------------------------------------------------------
# pins.py  block pins on met2 routing grid
# ---------------------------------------------------------------------------

import klayout.db as db

from wicklay import description
from wicklay.checks import failed
from wicklay.description import DescriptionError
from wicklay.tech import sky130 as tech

MET2            = tech.LAYERS["met2"][0]
DRAWING_PURPOSE = tech.LAYERS["met2"][1]
PIN_PURPOSE     = tech.PINS["met2"][1]
LABEL_PURPOSE   = tech.LABELS["met2"][1]

# Texts that Magic loads as labels
WIRE_LABELS     = (DRAWING_PURPOSE, PIN_PURPOSE, LABEL_PURPOSE)
OTHER_LABELS    = ((64, 59), (65, 6))
RESISTOR_LABELS = (13, 15)

# Centres may sit off a track by this much, in um
SLACK = 0.001

TILE = "a tile's pins are its own rails and lines on the tile's free pitch"
QUAD = "its pins are the tile's met1 word lines, off the grid"

# ---------------------------------------------------------------------------
# Views and descriptions, shared by the checks
# ---------------------------------------------------------------------------


def open_top(path, name):
    """(layout, top cell) of a built GDS file, or ValueError."""
    if not path.is_file():
        raise ValueError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: no cell {name}")
    return layout, cell


def described(root):
    """(name, entry, error) for every description; a bad one carries its error."""
    for path in sorted((root / "cells").glob("*.yaml")):
        try:
            entry = description.load(path)
            row = entry.get("row", False)
            if not isinstance(row, bool):
                raise DescriptionError(f"{path}: 'row' must be true or false, found {row!r}")
        except DescriptionError as error:
            yield path.stem, None, str(error)
            continue
        yield path.stem, entry, None


def guarded(check, name, judgement, *args):
    """The judgement's line, or a FAIL line for whatever stopped it."""
    try:
        return judgement(*args)
    except (ValueError, OSError) as error:
        return f"FAIL {check} {name}: {error}"
    # A bug in a check must still fail the cell, not end the run
    except Exception as error:
        return f"FAIL {check} {name}: the check stopped ({type(error).__name__}: {error})"


def region(layout, cell, number, datatype, flat=True):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return db.Region(shapes)

# ---------------------------------------------------------------------------
# Netlist ports
# ---------------------------------------------------------------------------


def netlist_ports(path, name):
    """Ports of the .subckt of the cell in a SPICE netlist, or ValueError."""
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text netlist") from None

    headers = []
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != name:
            continue
        for follow in lines[number + 1:]:
            if follow.startswith("+"):
                words += follow[1:].split()
            elif follow.strip() and not follow.startswith("*"):
                break
        headers.append(words[2:])
    if not headers:
        raise ValueError(f"{path}: no .subckt {name} line")
    if len(headers) > 1:
        raise ValueError(f"{path}: .subckt {name} is defined {len(headers)} times")

    ports = []
    for word in headers[0]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if not ports:
        raise ValueError(f"{path}: .subckt {name} has no ports")
    doubled = sorted({port for port in ports if ports.count(port) > 1})
    if doubled:
        raise ValueError(f"{path}: .subckt {name} lists {', '.join(doubled)} more than once")
    return ports

# ---------------------------------------------------------------------------
# Pin grid
# ---------------------------------------------------------------------------


def off_track(value):
    """Distance in um from the nearest routing track."""
    steps = (value - tech.ROUTING_OFFSET) / tech.ROUTING_PITCH
    return abs(steps - round(steps)) * tech.ROUTING_PITCH


def judge(name, gds, spice):
    """The line of one block: its met2 pins against the grid, drawn met2 and netlist.

    A pin is a connected piece of the top cell's met2.pin (69/16). It must be
    a rectangle whose centre lies on a crossing of the routing tracks, it must
    be covered by drawn met2 (69/20), and it must carry exactly one label
    that names a port of .subckt NAME in the netlist. Every port must have a
    pin. The rectangle rule stops an L-shaped pin from passing on the centre
    of its bounding box, which may lie off its metal.

    Labels are the texts that Magic reads as labels when it loads the GDS, as
    set by the PDK's magic/sky130A.tech, cifinput style sky130. Its lines
    3489 to 3493 read MET2 (69/20, calma line 3936), MET2PIN (69/16, line
    3989) and MET2TXT (69/5, line 3954) as labels of met2, and texts on all
    three are judged. Lines 3495 to 3497 read MET2RES (69/13) and MET2SHORT
    (69/15) as labels of the met2 resistor. Blocks draw no met2 resistor, so
    a text there fails. Texts on the drawing, pin or label purpose of any
    other layer fail, as do SUBTXT (64/59, line 3946) and DIFFTXT (65/6,
    line 3948), because block pins are on met2 only. The style ignores texts
    on unmapped layers (line 2284), so a text on 69/4, for one, is passed
    over. LVSTEXT (83/44) is passed over too, because Magic puts it on its
    comment layer (lines 3793 and 3794), where it names no net.
    """
    layout, cell = open_top(gds, name)
    dbu = layout.dbu
    faults, shapes, labels = [], [], []

    # Top cell only: pins placed in subcells are not the block's own
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                where = (f"label {text.string!r} on {info.layer}/{info.datatype} "
                         f"at ({text.x * dbu:.3f}, {text.y * dbu:.3f})")
                if info.datatype in WIRE_LABELS or (info.layer, info.datatype) in OTHER_LABELS:
                    labels.append((info, text, where))
                elif info.layer == MET2 and info.datatype in RESISTOR_LABELS:
                    faults.append(f"{where} is read as a label of met2 resistor")
            elif info.datatype == PIN_PURPOSE and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                shapes.append((info, shape.polygon))
    if not shapes and not labels:
        raise ValueError("no pin shape or label in the top cell")
    ports = netlist_ports(spice, name)

    # Pins on met2
    pin_region = db.Region()
    for info, polygon in shapes:
        if info.layer == MET2:
            pin_region.insert(polygon)
            continue
        box = polygon.bbox()
        faults.append(f"pin {info.layer}/{info.datatype} at "
                      f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) is not on met2")
    pins = list(pin_region.merged().each())
    drawn = region(layout, cell, *tech.LAYERS["met2"])

    # Labels on met2
    names = {}
    for info, text, where in labels:
        if info.layer != MET2:
            faults.append(f"{where} is not on met2")
            continue
        owners = [number for number, pin in enumerate(pins) if pin.inside(text.position())]
        if not owners:
            faults.append(f"{where} is outside every met2 pin shape")
            continue
        if text.string not in ports:
            faults.append(f"{where} is not a port of .subckt {name}")
        names.setdefault(owners[0], []).append(text.string)

    # Shape, grid, metal and label of each pin
    for number, pin in enumerate(pins):
        box = pin.bbox()
        # The centre is taken from the edges, because Box.center() truncates
        # a half unit and would take 0.5 nm off the miss
        x, y = (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu
        where = f"pin at ({x:.3f}, {y:.3f})"
        if not pin.is_box():
            faults.append(f"{where} is not a rectangle")
        else:
            miss_x, miss_y = off_track(x), off_track(y)
            if miss_x > SLACK + 1e-9 or miss_y > SLACK + 1e-9:
                faults.append(f"{where} is {miss_x:.3f} um off a track in x and {miss_y:.3f} um in y")
        if not (db.Region(pin) - drawn).is_empty():
            faults.append(f"{where} is not covered by drawn met2")
        carried = names.get(number, [])
        if not carried:
            faults.append(f"{where} carries no label")
        elif len(carried) > 1:
            faults.append(f"{where} carries {len(carried)} labels ({', '.join(carried)})")

    # Ports without a pin
    pinned = {string for strings in names.values() for string in strings}
    missing = [port for port in ports if port not in pinned]
    if missing:
        faults.append(f"port {', '.join(missing)} of .subckt {name} has no pin")

    if faults:
        return failed("pins", name, faults)
    return (f"PASS pins {name}: {len(pins)} met2 pin shapes on the {tech.ROUTING_PITCH} um grid, "
            f"one label on each, {len(ports)} ports pinned")


def run(root, out):
    lines = []
    for name, entry, error in described(root):
        if error:
            lines.append(f"FAIL pins {name}: {error}")
        elif entry.get("row"):
            lines.append(f"SKIP pins {name}: {TILE}")
        elif entry["generator"] == "quad":
            lines.append(f"SKIP pins {name}: {QUAD}")
        else:
            lines.append(guarded("pins", name, judge, name, out / "gds" / f"{name}.gds",
                                 out / "spice" / f"{name}.spice"))
    if not lines:
        lines.append("FAIL pins: no cell is described")
    return lines

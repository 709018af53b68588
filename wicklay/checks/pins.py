# ---------------------------------------------------------------------------
# pins.py  block pins on met2 routing grid
# ---------------------------------------------------------------------------

import klayout.db as db

from wicklay import description
from wicklay.checks import failed
from wicklay.description import DescriptionError
from wicklay.tech import sky130 as tech

PIN_PURPOSE = tech.PINS["met2"][1]
LABEL_PURPOSE = tech.LABELS["met2"][1]
MET2 = tech.LAYERS["met2"][0]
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
# Pin grid
# ---------------------------------------------------------------------------


def off_track(value):
    """Distance in um from the nearest routing track."""
    steps = (value - tech.ROUTING_OFFSET) / tech.ROUTING_PITCH
    return abs(steps - round(steps)) * tech.ROUTING_PITCH


def judge(name, gds):
    layout, cell = open_top(gds, name)
    dbu = layout.dbu
    faults, shapes, labels = [], [], []

    # Top cell only: pins placed in subcells are not the block's own
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in (PIN_PURPOSE, LABEL_PURPOSE):
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((info, shape.text))
            elif info.datatype == PIN_PURPOSE and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                shapes.append((info, shape.polygon))
    if not shapes and not labels:
        raise ValueError("no pin shape or label in the top cell")

    # Pin shapes
    metal = db.Region()
    for info, polygon in shapes:
        box = polygon.bbox()
        x, y = box.center().x * dbu, box.center().y * dbu
        where = f"pin {info.layer}/{info.datatype} at ({x:.3f}, {y:.3f})"
        if info.layer != MET2:
            faults.append(f"{where} is not on met2")
            continue
        metal.insert(polygon)
        miss_x, miss_y = off_track(x), off_track(y)
        if miss_x > SLACK + 1e-9 or miss_y > SLACK + 1e-9:
            faults.append(f"{where} is {miss_x:.3f} um off a track in x and {miss_y:.3f} um in y")

    # Labels
    for info, text in labels:
        where = f"label {text.string!r} on {info.layer}/{info.datatype} at ({text.x * dbu:.3f}, {text.y * dbu:.3f})"
        if info.layer != MET2:
            faults.append(f"{where} is not on met2")
        elif not any(polygon.inside(text.position()) for polygon in metal.merged().each()):
            faults.append(f"{where} is outside every met2 pin shape")

    if faults:
        return failed("pins", name, faults)
    return (f"PASS pins {name}: {len(shapes)} met2 pin shapes on the {tech.ROUTING_PITCH} um grid, "
            f"{len(labels)} labels inside them")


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
            lines.append(guarded("pins", name, judge, name, out / "gds" / f"{name}.gds"))
    if not lines:
        lines.append("FAIL pins: no cell is described")
    return lines

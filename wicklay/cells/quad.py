# ---------------------------------------------------------------------------
# quad.py  2x2 mirrored bitcells between straps
# ---------------------------------------------------------------------------

from wicklay import description
from wicklay.canvas import Canvas
from wicklay.cells import bitcell
from wicklay.description import DescriptionError, allow
from wicklay.cells import strap_tile

ROWS = 2
COLUMNS = 2


def read(entry):
    where = entry.get("cell", "quad")
    allow(entry, ["cell", "generator", "row", "tile", "strap", "tap_distance"], where)
    for key in ("tile", "strap"):
        if not isinstance(entry.get(key), str):
            raise DescriptionError(f"{where}: '{key}' must name a cell")
    return entry["tile"], entry["strap"]


def ports():
    return ([f"WBL{row}" for row in range(ROWS)] + [f"RBL{row}" for row in range(ROWS)]
            + [f"WWL{column}" for column in range(COLUMNS)] + [f"RWL{column}" for column in range(COLUMNS)]
            + ["VDD", "VSS"])


def draw(entry, root, layout=None):
    tile_name, strap_name = read(entry)
    tile_entry = description.load(root / "cells" / f"{tile_name}.yaml")
    strap_entry = description.load(root / "cells" / f"{strap_name}.yaml")
    canvas = Canvas(entry["cell"], layout)
    tile = bitcell.draw(tile_entry, canvas.layout)
    side = strap_tile.draw(strap_entry, root, canvas.layout)
    width, height = tile.size
    strap_width = side.size[0]
    plan = tile.plan

    # Rows mirror in y so that write sides and read sides face each other
    for row in range(ROWS):
        flip = row % 2 == 1
        y = (row + 1) * height if flip else row * height
        canvas.place(side.cell, 0, y, mirror_y=flip)
        for column in range(COLUMNS):
            mirrored = column % 2 == 1
            x = strap_width + (column + 1) * width if mirrored else strap_width + column * width
            canvas.place(tile.cell, x, y, mirror_x=mirrored, mirror_y=flip)
        right = strap_width + COLUMNS * width + strap_width
        canvas.place(side.cell, right, y, mirror_x=True, mirror_y=flip)

    # Port labels in the top cell
    for row in range(ROWS):
        flip = row % 2 == 1

        def level(y):
            return (row + 1) * height - y if flip else row * height + y

        canvas.label("met2", f"WBL{row}", strap_width + width / 2, level(plan.y_wbl))
        canvas.label("met2", f"RBL{row}", strap_width + width / 2, level(plan.y_rbl))
        canvas.label("met2", "VDD", strap_width / 2, level((plan.y_b + plan.y_c) / 2))
        canvas.label("met2", "VSS", strap_width / 2, level(plan.y_q))
    lines = tile.pins
    for column in range(COLUMNS):
        mirrored = column % 2 == 1
        for net in ("WWL", "RWL"):
            layer, (x0, _, x1, _) = lines[net][0]
            middle = (x0 + x1) / 2
            x = strap_width + (column + 1) * width - middle if mirrored else strap_width + column * width + middle
            canvas.label(layer, f"{net}{column}", x, height)
    canvas.size = (2 * strap_width + COLUMNS * width, ROWS * height)
    return canvas


def netlist(entry):
    """The quad's schematic, typed from the same rows and columns as its layout."""
    tile_name, strap_name = read(entry)
    lines = [f"* {entry['cell']}  typed by wicklay.cells.quad from cells/{entry['cell']}.yaml",
             f".subckt {entry['cell']} {' '.join(ports())}"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"Xbit{row}{column} WBL{row} RBL{row} WWL{column} RWL{column} VDD VSS {tile_name}")
        for index in range(2):
            lines.append(f"Xstrap{row}{index} VDD VSS {strap_name}")
    lines += [".ends", ""]
    return "\n".join(lines)

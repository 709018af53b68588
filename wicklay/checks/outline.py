# ---------------------------------------------------------------------------
# outline.py  tile shapes inside the tiling pitch
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db

from wicklay import description


def lef_size(path):
    """(width, height) of the one MACRO in a LEF file."""
    text = Path(path).read_text()
    found = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    macros = re.findall(r"^\s*MACRO\s+\S+", text, re.M)
    if len(macros) != 1 or len(found) != 1:
        raise ValueError(f"{path}: expected one MACRO with one SIZE, found {len(macros)} and {len(found)}")
    return float(found[0][0]), float(found[0][1])


def drawn_box(path, name):
    """The bounding box of every shape of the cell, labels aside, in um."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: no cell {name}")
    box = db.Box()
    for index in layout.layer_indexes():
        box += cell.bbox(index)
    if box.empty():
        raise ValueError(f"{path}: cell {name} is empty")
    return box.to_dtype(layout.dbu)


def judge(name, gds, lef, tolerance=0.0005):
    width, height = lef_size(lef)
    box = drawn_box(gds, name)
    outside = [box.left < -tolerance, box.bottom < -tolerance,
               box.right > width + tolerance, box.top > height + tolerance]
    area = width * height
    if any(outside):
        return (f"FAIL outline {name}: shapes reach ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}), "
                f"beyond the pitch {width:.3f} x {height:.3f} um; drawn box {box.width() * box.height():.3f} um2 against {area:.3f} um2")
    return f"PASS outline {name}: every shape inside the pitch {width:.3f} x {height:.3f} um ({area:.3f} um2)"


def run(root, out):
    """One line a row cell. A missing view fails."""
    lines = []
    for path in sorted((root / "cells").glob("*.yaml")):
        entry = description.load(path)
        if not entry.get("row"):
            continue
        name = path.stem
        gds, lef = out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef"
        try:
            lines.append(judge(name, gds, lef))
        except (OSError, ValueError) as error:
            lines.append(f"FAIL outline {name}: {error}")
    if not lines:
        lines.append("FAIL outline: no row cell is described")
    return lines

# ---------------------------------------------------------------------------
# outline.py  tile shapes past the pitch belong to the neighbour
# ---------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import klayout.db as db

from wicklay import description
from wicklay.checks import failed

# Label and pin purposes carry no mask shape of their own
UNDRAWN = {5, 16}


def lef_size(path):
    """(width, height) of the one MACRO in a LEF file."""
    text = Path(path).read_text()
    found = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    macros = re.findall(r"^\s*MACRO\s+\S+", text, re.M)
    if len(macros) != 1 or len(found) != 1:
        raise ValueError(f"{path}: expected one MACRO with one SIZE, found {len(macros)} and {len(found)}")
    return float(found[0][0]), float(found[0][1])


def layers(path, name):
    """{(layer, datatype): merged Region} of the flattened cell."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: no cell {name}")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        if info.datatype not in UNDRAWN and not region.is_empty():
            found[(info.layer, info.datatype)] = region.merged()
    if not found:
        raise ValueError(f"{path}: cell {name} is empty")
    return found, layout.dbu


def sides(width, height, far):
    """(name, the half-plane past the side, the mirror about it), in dbu."""
    return [
        ("right", db.Box(width, -far, width + far, height + far), db.Trans(db.Trans.M90, 2 * width, 0)),
        ("left", db.Box(-far, -far, 0, height + far), db.Trans(db.Trans.M90, 0, 0)),
        ("top", db.Box(-far, height, width + far, height + far), db.Trans(db.Trans.M0, 0, 2 * height)),
        ("bottom", db.Box(-far, -far, width + far, 0), db.Trans(db.Trans.M0, 0, 0)),
    ]


def area_limits(path):
    """{cell: greatest pitch area in um2}, from the specification's area rows."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: the specification cannot be read ({error})") from None
    limits = {}
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        if figure.endswith(".area_um2") and "max" in row:
            limits[figure.removesuffix(".area_um2")] = float(row["max"])
    return limits


def judge(name, gds, lef, limit=None):
    """A tile tiles at its LEF pitch when every shape past a side, mirrored
    about that side, lands on the same layer inside. Its mirrored neighbour
    then draws exactly what the tile draws past the side."""
    width, height = lef_size(lef)
    found, dbu = layers(gds, name)
    size_x, size_y = round(width / dbu), round(height / dbu)
    far = 10 * max(size_x, size_y)
    faults, reach = [], 0
    for (number, datatype), region in sorted(found.items()):
        for side, beyond, mirror in sides(size_x, size_y, far):
            outside = region & db.Region(beyond)
            if outside.is_empty():
                continue
            box = outside.bbox()
            depth = {"right": box.right - size_x, "left": -box.left, "top": box.top - size_y, "bottom": -box.bottom}[side]
            reach = max(reach, depth)
            unmatched = outside.transformed(mirror) - region
            if not unmatched.is_empty():
                spot = unmatched.bbox().center()
                faults.append(f"{number}/{datatype} past the {side} side has no twin inside at "
                              f"({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")
    # rounded to the square of the 5 nm grid, so that 6.99035 prints as 6.9904
    area = round(width * height, 8)
    if limit is not None and area > limit:
        faults.insert(0, f"pitch area {area:.4f} um2 is above the specification's {limit:g} um2")
    if faults:
        return failed("outline", name, faults)
    held = f", within {limit:g} um2" if limit is not None else ""
    return (f"PASS outline {name}: pitch {width:.3f} x {height:.3f} um ({area:.4f} um2{held}), "
            f"shapes shared past a side reach {reach * dbu:.3f} um")


def run(root, out, limits="signoff/sram.limits.toml"):
    """One line a row cell. A missing view or specification fails."""
    if not (root / limits).is_file():
        return [f"FAIL outline: {root / limits} is missing, and the outline check needs it for the "
                "specification's area rows; name the other checks (pins taps rings) to judge a folder without one"]
    try:
        bounds = area_limits(root / limits)
    except ValueError as error:
        return [f"FAIL outline: {error}"]
    lines = []
    for path in sorted((root / "cells").glob("*.yaml")):
        entry = description.load(path)
        if not entry.get("row"):
            continue
        name = path.stem
        gds, lef = out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef"
        try:
            lines.append(judge(name, gds, lef, bounds.get(name)))
        except (OSError, ValueError, RuntimeError) as error:
            lines.append(f"FAIL outline {name}: {error}")
    if not lines:
        lines.append("FAIL outline: no row cell is described")
    return lines

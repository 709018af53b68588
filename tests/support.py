# ---------------------------------------------------------------------------
# support.py  description edits, GDS, LEF and schematic readers
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import yaml

from wicklay.__main__ import main

# Layer numbers are typed here rather than read from wicklay.tech, so that a
# wrong entry in the tech table shows up as a failing test.
LAYERS = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "npc":       (95, 20),
    "boundary":  (235, 4),
}

# ---------------------------------------------------------------------------
# Descriptions
# ---------------------------------------------------------------------------


def description_path(root, name):
    return Path(root) / "cells" / f"{name}.yaml"


def holder(entry, key):
    """The mapping that holds a dotted key (devices.AW.w), and the key's last part."""
    *path, last = key.split(".")
    for part in path:
        entry = entry[part]
    return entry, last


def edit(root, name, key, value):
    path = description_path(root, name)
    entry = yaml.safe_load(path.read_text())
    node, last = holder(entry, key)
    node[last] = value
    path.write_text(yaml.safe_dump(entry, sort_keys=False))


def remove(root, name, key):
    path = description_path(root, name)
    entry = yaml.safe_load(path.read_text())
    node, last = holder(entry, key)
    del node[last]
    path.write_text(yaml.safe_dump(entry, sort_keys=False))


def gds_path(root, name):
    return Path(root) / "build" / "gds" / f"{name}.gds"


def build(root, name):
    """Build one cell of a sandbox and return its GDS path."""
    assert main(["--root", str(root), "build", name]) == 0
    return gds_path(root, name)

# ---------------------------------------------------------------------------
# GDS measurements
# ---------------------------------------------------------------------------


# klayout frees a cell together with its layout, so every layout read here is
# held until the run ends.
OPENED = []


def open_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    OPENED.append(layout)
    return layout.top_cell()


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def pitch(cell):
    """The tiling pitch: the box of the boundary layer, which shared contacts may cross."""
    box = region(cell, "boundary").bbox()
    assert not box.empty(), "no boundary drawn"
    return microns(cell, box)


def microns(cell, box):
    return box.to_dtype(cell.layout().dbu)


def channels(cell):
    """Gate regions (poly over diffusion) in um, lowest then leftmost first."""
    found = (region(cell, "poly") & region(cell, "diff")).merged()
    boxes = [microns(cell, polygon.bbox()) for polygon in found.each()]
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def labels(cell):
    """Texts of the cell itself (not its children) by string, in um."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            found.setdefault(text.string, []).append((text.x, text.y))
    return found

# ---------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------


def lef_sizes(path):
    """SIZE of every MACRO or SITE of a LEF file, by name."""
    sizes = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] in (["MACRO"], ["SITE"]) and len(words) == 2:
            name = words[1]
        elif words[:1] == ["SIZE"] and name:
            sizes[name] = (float(words[1]), float(words[3]))
    return sizes

# ---------------------------------------------------------------------------
# xschem schematics
# ---------------------------------------------------------------------------

# C {symbol} x y rotation flip {attributes}
COMPONENT = re.compile(r"^C \{([^}\n]*)\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(.*?)\}\s*$", re.M | re.S)
ATTRIBUTE = re.compile(r"""(\w+)=("[^"]*"|\S+)""")


def attributes(text):
    return {key: value.strip('"') for key, value in ATTRIBUTE.findall(text)}


def components(text):
    return [(symbol, attributes(body)) for symbol, body in COMPONENT.findall(text)]


def mos_devices(text):
    """name -> (model, L, W, nf, mult) of every sky130 MOS symbol."""
    found = {}
    for symbol, values in components(text):
        if not re.fullmatch(r"sky130_fd_pr/[np]fet\w*\.sym", symbol):
            continue
        missing = [key for key in ("name", "L", "W", "model") if key not in values]
        if missing:
            raise ValueError(f"{symbol}: no {', '.join(missing)}")
        found[values["name"]] = (values["model"], float(values["L"]), float(values["W"]),
                                 int(values.get("nf", 1)), int(values.get("mult", 1)))
    if not found:
        raise ValueError("no MOS device in the schematic")
    return found


def pin_order(text):
    """Port names in sim_pinnumber order."""
    pins = [(int(values["sim_pinnumber"]), values["lab"]) for symbol, values in components(text)
            if symbol.endswith("iopin.sym")]
    return [name for _, name in sorted(pins)]

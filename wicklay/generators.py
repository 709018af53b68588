# ---------------------------------------------------------------------------
# generators.py  generator names of the cell descriptions
# ---------------------------------------------------------------------------

from wicklay import description
from wicklay.cells import array, bitcell, mirror, quad, strap_tile
from wicklay.description import DescriptionError
from wicklay.primitives import mos, pair, ring, strap

# Each takes (entry, root, layout) and returns a finished Canvas
DRAW = {
    "bitcell":    lambda entry, root, layout: bitcell.draw(entry, layout),
    "strap_tile": strap_tile.draw,
    "quad":       quad.draw,
    "array":      array.draw,
    "mos":        mos.cell,
    "pair":       pair.cell,
    "strap":      strap.cell,
    "ring":       ring.cell,
    "mirror":     lambda entry, root, layout: mirror.draw(entry, root, layout, generate),
}

# Port order of the blocks that a typed netlist instantiates
PORTS = {"mos": mos.ports, "pair": pair.ports, "strap": strap.ports, "ring": ring.ports}


def generate(name, root, layout=None):
    entry = description.load(root / "cells" / f"{name}.yaml")
    kind = entry["generator"]
    if kind not in DRAW:
        raise DescriptionError(f"{name}: unknown generator {kind!r}")
    return entry, DRAW[kind](entry, root, layout)


def ports(name, root):
    entry = description.load(root / "cells" / f"{name}.yaml")
    if entry["generator"] not in PORTS:
        raise DescriptionError(f"{name}: a {entry['generator']} cell has no typed port order")
    return PORTS[entry["generator"]](entry)

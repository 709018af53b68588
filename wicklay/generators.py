# ---------------------------------------------------------------------------
# generators.py  generator names of the cell descriptions
# ---------------------------------------------------------------------------

from wicklay import description
from wicklay.cells import array, assist, assisted, bitcell, mirror, precharge, quad, strap_tile
from wicklay.description import DescriptionError
from wicklay.primitives import chain, mos, pair, ring, strap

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
    "chain":      chain.cell,
    "mirror":     lambda entry, root, layout: mirror.draw(entry, root, layout, generate),
    "assisted":   lambda entry, root, layout: assisted.draw(entry, root, layout, generate),
    "assist":     assist.draw,
    "precharge":  precharge.cell,
}

# Port order of the blocks that a typed netlist instantiates
PORTS = {"mos": mos.ports, "pair": pair.ports, "strap": strap.ports, "ring": ring.ports,
         "chain": chain.ports, "precharge": precharge.ports}

# Each takes (entry, root) and returns the text of a typed netlist. The
# bitcell and its strap tile have none: their schematics are drawn in xschem.
NETLIST = {
    "quad":   lambda entry, root: quad.netlist(entry),
    "array":  array.netlist,
    "assisted": assisted.netlist,
    "mirror": lambda entry, root: mirror.netlist(entry, ports(mirror.read(entry)[0], root)),
    "mos":    lambda entry, root: mos.netlist(entry),
    "pair":   lambda entry, root: pair.netlist(entry),
    "strap":  lambda entry, root: strap.netlist(entry),
    "ring":   lambda entry, root: ring.netlist(entry),
    "chain":  chain.netlist,
}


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


def typed(name, root):
    """The typed netlist of a cell. The cell is drawn first, so that a
    description that the layout refuses gets no netlist either."""
    entry, _ = generate(name, root)
    if entry["generator"] not in NETLIST:
        raise DescriptionError(f"{name}: a {entry['generator']} cell has no typed netlist; "
                               f"draw its schematic in xschem/{name}.sch")
    return NETLIST[entry["generator"]](entry, root)

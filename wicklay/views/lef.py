# ---------------------------------------------------------------------------
# lef.py  LEF abstracts of tiles and their site
# ---------------------------------------------------------------------------

import klayout.db as db

SUPPLIES = {"VDD": "POWER", "VDDC": "POWER", "VWL": "POWER", "VSS": "GROUND"}
SITE = "wicklay_bitcell"
SITE_WIDTH = 0.005


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def site(height):
    return (f"VERSION 5.8 ;\n\nSITE {SITE}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {number(SITE_WIDTH)} BY {number(height)} ;\nEND {SITE}\n\nEND LIBRARY\n")


def macro(canvas, obstructions=("li1",)):
    """A row cell's abstract. Every metal shape of a port is part of its pin."""
    width, height = canvas.size
    name = canvas.cell.name
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}",
             "  CLASS CORE ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(width)} BY {number(height)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for net in sorted(canvas.pins, key=lambda net: (net in SUPPLIES, net)):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {SUPPLIES.get(net, 'SIGNAL')} ;", "    PORT"]
        by_layer = {}
        for layer, rect in canvas.nets[net]:
            by_layer.setdefault(layer, []).append(rect)
        for layer in sorted(by_layer):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {' '.join(number(value) for value in rect)} ;" for rect in by_layer[layer]]
        lines += ["    END", f"  END {net}"]
    # Obstructions cover the whole layer, shared contacts past the sides too
    lines.append("  OBS")
    for layer in obstructions:
        box = canvas.region(layer).bbox().to_dtype(canvas.layout.dbu)
        left, bottom = min(box.left, 0), min(box.bottom, 0)
        right, top = max(box.right, width), max(box.top, height)
        lines += [f"    LAYER {layer} ;", f"      RECT {number(left)} {number(bottom)} {number(right)} {number(top)} ;"]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

DIRECTIONS = {"RBL": "INOUT", "VDD": "INOUT", "VDDC": "INOUT", "VWL": "INOUT", "VSS": "INOUT"}
# Routing layers of a block that its obstruction covers whole
COVERED = ("li1", "met1")


def stubs(canvas, obstruction):
    """{net: [rect]}: the met2 that leaves the obstruction, given to the pin whose square it holds."""
    dbu = canvas.layout.dbu
    keep = db.Region(db.DBox(*obstruction).to_itype(dbu))
    outside = (canvas.region("met2") - keep).merged()
    found = {}
    for piece in outside.each():
        owners = [net for net, shapes in canvas.pins.items()
                  for layer, box in shapes if layer == "met2" and piece.bbox().contains(db.DBox(*box).to_itype(dbu).center())]
        if len(set(owners)) != 1:
            spot = piece.bbox().center()
            raise ValueError(f"met2 outside the obstruction at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) "
                             f"belongs to {len(set(owners))} pins, not one")
        rects = found.setdefault(owners[0], [])
        for part in piece.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox().to_dtype(dbu)
            rects.append((box.left, box.bottom, box.right, box.top))
    missing = sorted(set(canvas.pins) - set(found))
    if missing:
        raise ValueError(f"no met2 of the pins {', '.join(missing)} leaves the obstruction")
    return found


def block(canvas, obstruction):
    """A block's abstract: met2 pins where they leave the obstruction, which covers the rest."""
    width, height = canvas.size
    name = canvas.cell.name
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}",
             "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(width)} BY {number(height)} ;", "  SYMMETRY X Y ;"]
    for net, rects in sorted(stubs(canvas, obstruction).items(), key=lambda item: (item[0] in SUPPLIES, item[0])):
        kind = net.rstrip("0123456789")
        direction = canvas.directions.get(net) or DIRECTIONS.get(kind, "INPUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;",
                  f"    USE {SUPPLIES.get(net, 'SIGNAL')} ;", "    PORT", "      LAYER met2 ;"]
        lines += [f"        RECT {' '.join(number(value) for value in rect)} ;" for rect in sorted(rects)]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in COVERED:
        lines += [f"    LAYER {layer} ;", f"      RECT 0 0 {number(width)} {number(height)} ;"]
    lines += ["    LAYER met2 ;", f"      RECT {' '.join(number(value) for value in obstruction)} ;"]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

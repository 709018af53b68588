# ---------------------------------------------------------------------------
# lef.py  LEF abstracts of tiles and their site
# ---------------------------------------------------------------------------

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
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
